Up and down currents against VINT

* Supplies and reference
vdda vdda 0 {vdd}
iref vdda iref 400n
vcol col 0 0.4
vrst vrst 0 0.18

* Sources and switches
* Both currents are measured into VINT through their INT switches, one source at a time while the other dumps into COL.
xsrc iref iup idn vdda 0 isrc
xsw iup idn vint col vrst up_int up_int_b up_dump dn_int dn_int_b dn_dump idle rst rst_b 0 switches
vint vint 0 0.4

* Switch gates
vupi up_int 0 {vddd}
vupib up_int_b 0 0
vupd up_dump 0 0
vdni dn_int 0 0
vdnib dn_int_b 0 {vddd}
vdnd dn_dump 0 {vddd}
vidle idle 0 0
vrs rst 0 0
vrsb rst_b 0 {vddd}
vhigh high 0 {vddd}

.control
* Sweep the up source
dc vint 0.2 0.6 0.01
let iup = i(vint)
let high = v(high)[0]

* Sweep the down source
alter vupi dc=0
alter vupib dc=$&high
alter vupd dc=$&high
alter vdni dc=$&high
alter vdnib dc=0
alter vdnd dc=0
dc vint 0.2 0.6 0.01
let idn = -i(vint)

* Report figures
let iup = dc1.iup
let mismatch = 200*abs(iup-idn)/(iup+idn)
let match = maximum(mismatch)
let iup_bow = 100*(maximum(iup)-minimum(iup))/mean(iup)
let idn_bow = 100*(maximum(idn)-minimum(idn))/mean(idn)
let iup_na = mean(iup)*1e9
let idn_na = mean(idn)*1e9
echo "match_pct = $&match"
echo "iup_bow_pct = $&iup_bow"
echo "idn_bow_pct = $&idn_bow"
echo "iup_na = $&iup_na"
echo "idn_na = $&idn_na"
.endc
.end
