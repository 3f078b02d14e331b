Switches alone: uncounted charge per conversion, break-before-make gap and leakage

.include ../cells/integrator.spice

* Supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* Reset level and column line
* COL is stepped while the channel is down to the level that each conversion ends on, as the new sample would be.
.param vr=0.18
.param lsb=1.95m
vrstsrc rstsrc 0 0.18
rrst rstsrc vrst 1k
crst vrst 0 1p
vcolsrc colsrc 0 pwl(0n {vr} 210n {vr} 220n {vr+lsb*64} 1060n {vr+lsb*64} 1070n {vr+lsb*68} 1310n
+ {vr+lsb*68} 1320n {vr+lsb*84} 1680n {vr+lsb*84} 1690n {vr+lsb*92} 1970n {vr+lsb*92} 1980n
+ {vr+lsb*84} 2260n {vr+lsb*84} 2270n {vr+lsb*68} 2630n {vr+lsb*68} 2640n {vr+lsb*64} 2880n
+ {vr+lsb*64} 2890n {vr+lsb*232} 4770n {vr+lsb*232} 4780n {vr+lsb*228} 5020n {vr+lsb*228} 5030n
+ {vr+lsb*212} 5390n {vr+lsb*212} 5400n {vr+lsb*204} 5680n {vr+lsb*204} 5690n {vr+lsb*212} 5970n
+ {vr+lsb*212} 5980n {vr+lsb*228} 6340n {vr+lsb*228} 6350n {vr+lsb*232})
rcol colsrc col 20k
ccol col 0 1p

* Sources behind their output nodes
* A 14 fF MIM capacitor stands in for the source's own output capacitance.
iup vdda iup 400n
xcup iup 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
idn idn 0 400n
xcdn idn 0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5

* Logic inputs on a 10 ns grid
vrstin rstin 0 pwl(0n {vddd} 200n {vddd} 200.1n 0)
vsrcin srcin 0 pwl(0n 0 250n 0 250.1n {vddd} 1040n {vddd} 1040.1n 0 1100n 0 1100.1n {vddd} 1290n
+ {vddd} 1290.1n 0 1350n 0 1350.1n {vddd} 1660n {vddd} 1660.1n 0 1720n 0 1720.1n {vddd} 1950n {vddd}
+ 1950.1n 0 2010n 0 2010.1n {vddd} 2240n {vddd} 2240.1n 0 2300n 0 2300.1n {vddd} 2610n {vddd} 2610.1n
+ 0 2670n 0 2670.1n {vddd} 2860n {vddd} 2860.1n 0 2920n 0 2920.1n {vddd} 4750n {vddd} 4750.1n 0 4810n
+ 0 4810.1n {vddd} 5000n {vddd} 5000.1n 0 5060n 0 5060.1n {vddd} 5370n {vddd} 5370.1n 0 5430n 0
+ 5430.1n {vddd} 5660n {vddd} 5660.1n 0 5720n 0 5720.1n {vddd} 5950n {vddd} 5950.1n 0 6010n 0 6010.1n
+ {vddd} 6320n {vddd} 6320.1n 0 6380n 0 6380.1n {vddd} 6570n {vddd} 6570.1n 0)
vupin upin 0 pwl(0n 0 350n 0 350.1n {vddd} 990n {vddd} 990.1n 0 1200n 0 1200.1n {vddd} 1240n {vddd}
+ 1240.1n 0 1450n 0 1450.1n {vddd} 1610n {vddd} 1610.1n 0 1820n 0 1820.1n {vddd} 1900n {vddd} 1900.1n
+ 0 3020n 0 3020.1n {vddd} 4700n {vddd} 4700.1n 0 5820n 0 5820.1n {vddd} 5900n {vddd} 5900.1n 0 6110n
+ 0 6110.1n {vddd} 6270n {vddd} 6270.1n 0 6480n 0 6480.1n {vddd} 6520n {vddd} 6520.1n 0)
vdnin dnin 0 pwl(0n 0 2110n 0 2110.1n {vddd} 2190n {vddd} 2190.1n 0 2400n 0 2400.1n {vddd} 2560n
+ {vddd} 2560.1n 0 2770n 0 2770.1n {vddd} 2810n {vddd} 2810.1n 0 4910n 0 4910.1n {vddd} 4950n {vddd}
+ 4950.1n 0 5160n 0 5160.1n {vddd} 5320n {vddd} 5320.1n 0 5530n 0 5530.1n {vddd} 5610n {vddd} 5610.1n
+ 0)

* Logic outputs
* The conversion control reaches UP and DN through bridges with 100 ps edges, so no kit buffer
* is placed here; its own rise and fall delays would add to the window.
rbrst rstin int_rst 500
rbsrc srcin src_en 500
rbup upin up 500
rbdn dnin dn 500

* Integrator
xint iup idn up dn src_en int_rst vint col vrst vdda vddd 0 integrator
cload vint 0 20f

* Leakage of the open switches with the channel down, at both ends of the input range
vlkhi lkhi 0 0.6
xlkhi lkuphi lkdnhi lkhi col vrst 0 vddd 0 0 vddd 0 vddd 0 vddd 0 switches
vlklo lklo 0 0.2
xlklo lkuplo lkdnlo lklo col vrst 0 vddd 0 0 vddd 0 vddd 0 vddd 0 switches

.control
set num_threads=1
save v(vint) v(xint.up_int) v(xint.up_dump) v(xint.dn_int) v(xint.dn_dump) i(vlkhi) i(vlklo)

* Measure leakage with tight tolerances
option gmin=1e-14 abstol=1e-15
op
let leak_hi = abs(i(vlkhi))
let leak_lo = abs(i(vlklo))
compose leaks values $&leak_hi $&leak_lo
let leak_pa = 1e12*maximum(leaks)
set leakage = $&leak_pa
option gmin=1e-12 abstol=1e-12

* Find the reset level and the LSB from the first ramp
tran 0.05n 1100n
meas tran vreset find v(vint) at=240n
meas tran vfirst find v(vint) at=1095n
let lsbfirst = (vfirst-vreset)/64
alterparam vr=$&vreset
alterparam lsb=$&lsbfirst
reset

* Run every conversion
tran 0.05n 6650n
meas tran v0 find v(vint) at=240n
meas tran v1 find v(vint) at=1095n
meas tran v2 find v(vint) at=1345n
meas tran v3 find v(vint) at=1715n
meas tran v4 find v(vint) at=2005n
meas tran v5 find v(vint) at=2295n
meas tran v6 find v(vint) at=2665n
meas tran v7 find v(vint) at=2915n
meas tran v8 find v(vint) at=4805n
meas tran v9 find v(vint) at=5055n
meas tran v10 find v(vint) at=5425n
meas tran v11 find v(vint) at=5715n
meas tran v12 find v(vint) at=6005n
meas tran v13 find v(vint) at=6375n
meas tran v14 find v(vint) at=6625n

* Fit each group as dV = LSB*N + q0, with steps in the ramp's direction
compose counts values 4 16 8
let cmean = mean(counts)
let cvar = mean((counts-cmean)^2)
compose steps values v2-v1 v3-v2 v4-v3
let lsb_up_low = mean((counts-cmean)*(steps-mean(steps)))/cvar
let q_up_low = (mean(steps)-lsb_up_low*cmean)/lsb_up_low
compose counts values 8 16 4
let cmean = mean(counts)
let cvar = mean((counts-cmean)^2)
compose steps values v4-v5 v5-v6 v6-v7
let lsb_dn_low = mean((counts-cmean)*(steps-mean(steps)))/cvar
let q_dn_low = (mean(steps)-lsb_dn_low*cmean)/lsb_dn_low
compose counts values 4 16 8
let cmean = mean(counts)
let cvar = mean((counts-cmean)^2)
compose steps values v8-v9 v9-v10 v10-v11
let lsb_dn_high = mean((counts-cmean)*(steps-mean(steps)))/cvar
let q_dn_high = (mean(steps)-lsb_dn_high*cmean)/lsb_dn_high
compose counts values 8 16 4
let cmean = mean(counts)
let cvar = mean((counts-cmean)^2)
compose steps values v12-v11 v13-v12 v14-v13
let lsb_up_high = mean((counts-cmean)*(steps-mean(steps)))/cvar
let q_up_high = (mean(steps)-lsb_up_high*cmean)/lsb_up_high
compose worst values abs(q_up_low) abs(q_dn_low) abs(q_up_high) abs(q_dn_high)
let uncounted = maximum(worst)
let lsb_mv = 1000*lsb_up_low

* Measure break-before-make at half the logic supply
let half = v(vddd)[0]/2
meas tran up_dump_off when v(xint.up_dump)=$&half fall=1 td=1190n
meas tran up_int_on when v(xint.up_int)=$&half rise=1 td=1190n
meas tran up_int_off when v(xint.up_int)=$&half fall=1 td=1230n
meas tran up_dump_on when v(xint.up_dump)=$&half rise=1 td=1230n
meas tran dn_dump_off when v(xint.dn_dump)=$&half fall=1 td=2100n
meas tran dn_int_on when v(xint.dn_int)=$&half rise=1 td=2100n
meas tran dn_int_off when v(xint.dn_int)=$&half fall=1 td=2180n
meas tran dn_dump_on when v(xint.dn_dump)=$&half rise=1 td=2180n
compose gaps values up_int_on-up_dump_off up_dump_on-up_int_off dn_int_on-dn_dump_off dn_dump_on-dn_int_off
let gap_ns = 1e9*minimum(gaps)
let gap_max_ns = 1e9*maximum(gaps)

* Report figures
echo "uncounted_lsb = $&uncounted"
echo "uncounted_up_low_lsb = $&q_up_low"
echo "uncounted_dn_low_lsb = $&q_dn_low"
echo "uncounted_up_high_lsb = $&q_up_high"
echo "uncounted_dn_high_lsb = $&q_dn_high"
echo "lsb_mv = $&lsb_mv"
echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "leak_pa = $leakage"
.endc
.end
