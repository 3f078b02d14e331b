Integrator steering and uncounted charge

.include ../cells/integrator.spice

* Supplies and reference
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
iref vdda iref 400n

* Column line and reset level
* COL is set to VINT's level after the first ramp, so the source node carries no level difference onto Cint.
.param vcol=0.3
vcolsrc colsrc 0 {vcol}
rcol colsrc col 20k
ccol col 0 1p
vrstsrc rstsrc 0 0.18
rrst rstsrc vrst 1k
crst vrst 0 1p

* Logic inputs on a 10 ns grid
vrstin rstin 0 pwl(0n {vddd} 200n {vddd} 200.1n 0)
vsrcin srcin 0 pwl(0n 0 300n 0 300.1n {vddd} 1020n {vddd} 1020.1n 0 1200n 0 1200.1n {vddd} 1360n {vddd} 1360.1n 0 1460n 0 1460.1n {vddd} 1620n {vddd} 1620.1n 0 1720n 0 1720.1n {vddd} 2000n {vddd} 2000.1n 0 2100n 0 2100.1n {vddd} 2380n {vddd} 2380.1n 0 2480n 0 2480.1n {vddd} 2680n {vddd} 2680.1n 0 2780n 0 2780.1n {vddd} 2980n {vddd} 2980.1n 0)
vupin upin 0 pwl(0n 0 410n 0 410.1n {vddd} 1010n {vddd} 1010.1n 0 1310n 0 1310.1n {vddd} 1350n {vddd} 1350.1n 0 1830n 0 1830.1n {vddd} 1990n {vddd} 1990.1n 0 2590n 0 2590.1n {vddd} 2670n {vddd} 2670.1n 0)
vdnin dnin 0 pwl(0n 0 1570n 0 1570.1n {vddd} 1610n {vddd} 1610.1n 0 2210n 0 2210.1n {vddd} 2370n {vddd} 2370.1n 0 2890n 0 2890.1n {vddd} 2970n {vddd} 2970.1n 0)

* Logic drivers
xbrst rstin 0 0 vddd vddd int_rst sky130_fd_sc_hd__buf_1
xbsrc srcin 0 0 vddd vddd src_en sky130_fd_sc_hd__buf_1
xbup upin 0 0 vddd vddd up sky130_fd_sc_hd__buf_1
xbdn dnin 0 0 vddd vddd dn sky130_fd_sc_hd__buf_1

* Sources and integrator
xsrc iref iup idn vdda 0 isrc
xint iup idn up dn src_en int_rst vint col vrst vdda vddd 0 integrator
cload vint 0 20f

.control
save v(vint) v(vddd) v(xint.up_int) v(xint.up_dump) v(xint.dn_int) v(xint.dn_dump)

* Set COL to the level of the first ramp's end
tran 0.05n 1200n
meas tran vstart find v(vint) at=1190n
alterparam vcol=$&vstart
reset

* Convert 4, 16 and 8 counts up and back down
tran 0.05n 3100n
meas tran v0 find v(vint) at=1190n
meas tran v1 find v(vint) at=1450n
meas tran v2 find v(vint) at=1710n
meas tran v3 find v(vint) at=2090n
meas tran v4 find v(vint) at=2470n
meas tran v5 find v(vint) at=2770n
meas tran v6 find v(vint) at=3070n

* Fit each direction as dV = LSB*N + dV0
let rise4 = v1-v0
let rise16 = v3-v2
let rise8 = v5-v4
let fall4 = v1-v2
let fall16 = v3-v4
let fall8 = v5-v6
compose counts values 4 16 8
compose rise values $&rise4 $&rise16 $&rise8
compose fall values $&fall4 $&fall16 $&fall8
let cmean = mean(counts)
let lsb_up = mean((counts-cmean)*(rise-mean(rise)))/mean((counts-cmean)^2)
let lsb_dn = mean((counts-cmean)*(fall-mean(fall)))/mean((counts-cmean)^2)
let q0_up = mean(rise)-lsb_up*cmean
let q0_dn = mean(fall)-lsb_dn*cmean
let uncounted_up = abs(q0_up)/lsb_up
let uncounted_dn = abs(q0_dn)/lsb_dn
compose both values $&uncounted_up $&uncounted_dn
let uncounted = maximum(both)
let lsb_up_mv = 1000*lsb_up
let lsb_dn_mv = 1000*lsb_dn

* Measure break-before-make at half the logic supply
let half = v(vddd)[0]/2
meas tran up_dump_off when v(xint.up_dump)=$&half fall=1 td=400n
meas tran up_int_on when v(xint.up_int)=$&half rise=1 td=400n
meas tran up_int_off when v(xint.up_int)=$&half fall=1 td=1000n
meas tran up_dump_on when v(xint.up_dump)=$&half rise=1 td=1000n
meas tran dn_dump_off when v(xint.dn_dump)=$&half fall=1 td=1560n
meas tran dn_int_on when v(xint.dn_int)=$&half rise=1 td=1560n
meas tran dn_int_off when v(xint.dn_int)=$&half fall=1 td=1600n
meas tran dn_dump_on when v(xint.dn_dump)=$&half rise=1 td=1600n
let gap1 = up_int_on-up_dump_off
let gap2 = up_dump_on-up_int_off
let gap3 = dn_int_on-dn_dump_off
let gap4 = dn_dump_on-dn_int_off
compose gaps values $&gap1 $&gap2 $&gap3 $&gap4
let gap_ns = 1e9*minimum(gaps)
let gap_max_ns = 1e9*maximum(gaps)

* Report figures
echo "uncounted_lsb = $&uncounted"
echo "uncounted_up_lsb = $&uncounted_up"
echo "uncounted_dn_lsb = $&uncounted_dn"
echo "gap_ns = $&gap_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "lsb_up_mv = $&lsb_up_mv"
echo "lsb_dn_mv = $&lsb_dn_mv"
.endc
.end
