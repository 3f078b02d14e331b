* Reset window of the integrator

* The logic resets the integrator after the conversion that takes the counts since the last reset past
* n_max, so the worst sample carries n_max plus the longest ramp. The RTL takes n_max from this file.
.param n_max = 512
.param longest_ramp = 240
