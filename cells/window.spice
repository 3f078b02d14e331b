* Reset window of the integrator

* The logic resets the integrator after the conversion that takes the counts since the last reset past
* n_max, so the worst sample carries n_max plus the longest ramp. The RTL takes n_max from this file.
.param n_max = 512
.param longest_ramp = 240

* The logic also resets the integrator after c_max conversions. Each conversion leaves a few hundredths
* of an LSB on Cint that the counter never sees, and the rounding margin at ff_hot is about 0.3 LSB.
.param c_max = 8
