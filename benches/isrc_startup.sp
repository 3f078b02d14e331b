Current sources after power-up

* Ramp the supply and the reference together
Vdda vdda 0 pwl(0 0 1u {vdd})
Iref vdda iref pwl(0 0 1u 400n)

* Hold both outputs at mid-range through sense resistors
xsrc iref iup idn vdda 0 isrc
Vup up_level 0 0.4
Rup iup up_level 1k
Vdn dn_level 0 0.4
Rdn dn_level idn 1k

* Use Gear integration, because the trapezoidal rule rings from point to point on the sensed currents
.option method=gear

.control
set num_threads=1
tran 50n 150u 0 200n

* Take the currents at the end as final
let iup = (v(iup) - v(up_level)) / 1k
let idn = (v(dn_level) - v(idn)) / 1k
let last = length(iup) - 1
let up_final = iup[last]
let down_final = idn[last]

* Find the last time each current is 0.1 % or 1 % off its final value
let up_error = abs(iup / up_final - 1)
let down_error = abs(idn / down_final - 1)
meas tran up_settle when up_error=1e-3 cross=last
meas tran down_settle when down_error=1e-3 cross=last
meas tran up_settle_coarse when up_error=1e-2 cross=last
meas tran down_settle_coarse when down_error=1e-2 cross=last

* Report figures
let up_settle_us = up_settle * 1e6
let down_settle_us = down_settle * 1e6
let up_settle_1pct_us = up_settle_coarse * 1e6
let down_settle_1pct_us = down_settle_coarse * 1e6
let settle_us = max(up_settle_us, down_settle_us)
let iup_na = up_final * 1e9
let idn_na = down_final * 1e9
echo "up_settle_us = $&up_settle_us"
echo "down_settle_us = $&down_settle_us"
echo "up_settle_1pct_us = $&up_settle_1pct_us"
echo "down_settle_1pct_us = $&down_settle_1pct_us"
echo "settle_us = $&settle_us"
echo "iup_na = $&iup_na"
echo "idn_na = $&idn_na"
.endc
.end
