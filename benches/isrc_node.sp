Capacitance of the source output nodes

* Supply and reference
Vdda vdda 0 {vdd}
Iref vdda iref 400n

* Drive each output from a source at mid-range
xsrc iref iup idn vdda 0 isrc
Vup iup 0 0.4 ac 1
Vdn idn 0 0.4

.control
set num_threads=1

* Take each node's capacitance from the current that a 1 MHz test voltage draws
ac lin 1 1meg 1meg
let up_ff = -imag(i(vup)) / (2 * pi * 1meg) * 1e15
alter vup ac=0
alter vdn ac=1
ac lin 1 1meg 1meg
let down_ff = -imag(i(vdn)) / (2 * pi * 1meg) * 1e15

* Report figures
let c_up_ff = ac1.up_ff
let c_down_ff = down_ff
echo "c_up_ff = $&c_up_ff"
echo "c_down_ff = $&c_down_ff"
.endc
.end
