Up and down currents of the sources alone

* Supply and reference
vdda vdda 0 {vdd}
iref vdda iref 400n

* Sweep each output over the integrator's range while the other one sits at mid-range
xsrc iref iup idn vdda 0 isrc
vup iup 0 0.4
vdn idn 0 0.4

.control
set num_threads=1

* Sweep the up source
dc vup 0.2 0.6 0.01
let iup = i(vup)

* Sweep the down source
dc vdn 0.2 0.6 0.01
let idn = -i(vdn)
let loop_offset = v(xsrc.n4k) - v(xsrc.n2k)

* Report figures
let iup = dc1.iup
let mismatch = 200 * abs(iup - idn) / (iup + idn)
let match = maximum(mismatch)
let skew = 200 * (iup[20] - idn[20]) / (iup[20] + idn[20])
let loop_offset_mv = 1e3 * loop_offset[20]
let iup_bow = 100 * (maximum(iup) - minimum(iup)) / mean(iup)
let idn_bow = 100 * (maximum(idn) - minimum(idn)) / mean(idn)
let iup_na = mean(iup) * 1e9
let idn_na = mean(idn) * 1e9
echo "match_pct = $&match"
echo "skew_pct = $&skew"
echo "loop_offset_mv = $&loop_offset_mv"
echo "iup_bow_pct = $&iup_bow"
echo "idn_bow_pct = $&idn_bow"
echo "iup_na = $&iup_na"
echo "idn_na = $&idn_na"
.endc
.end
