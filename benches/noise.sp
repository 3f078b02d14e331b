* channel noise referred to the column, estimate from .noise plus sampled kT/C

* ngspice has no periodic noise analysis and its devices are silent in transient, so each term
* below is a .noise of one block at its operating point in the row, and the terms add as RSS.

* supplies
Vdda vdda 0 {vdd}
Vddpix vddpix 0 {vdd}
Vddd vddd 0 {vddd}

* pixel, column bias and S/H in track mode
* PD is held by a source: the photodiode's own reset noise is excluded from the row.
Vpd pd 0 1.0
Vrst_off rst 0 0
Vrs_on rs 0 {vdd}
Vcol_en col_en 0 {vddd}
Vclamp_off clamp_en 0 0
Vclamp vclamp 0 0.62
Ibias vdda ibias 250n
Vsh_on sh 0 {vddd}
Vsh_off shb 0 0
Xpixel vddpix pd rst rs col 0 pixel3t
Xbias col col_en clamp_en ibias vclamp vdda 0 colbias
Xhold col sh shb vsh vdda 0 samplehold
Ccolumn col 0 100f

* comparator held at its trip by a slow loop
* The loop's corner lies far below 100 Hz, so above it the comparator runs open loop.
Vcmp_in cmp_in 0 0.4 ac 1
Vcmp_en cmp_en 0 {vdd}
Xcomparator cmp_in cmp_fb cmp_en comp vdda 0 comparator
Rloop comp cmp_fb 1e9
Cloop cmp_fb 0 1

* current sources into the integrator level
Iref vdda iref 400n
Xsources iref iup idn vdda 0 isrc
Vup_sense iup up_node 0
Rup up_node up_level 1k
Vup_level up_level 0 0.4
Vdn_sense dn_node idn 0
Rdn dn_node dn_level 1k
Vdn_level dn_level 0 0.4

.param kelvin = {temper + 273.15}
.param boltzmann = 1.380649e-23
.param cint = 2e-12
.param ramp_time = {512 * 10e-9}

.control
set num_threads=1
op
echo "column_v = $&v(col)"
echo "trip_v = $&v(cmp_fb)"

* pixel, bias and S/H: total noise on Csh is the sampled noise
noise v(vsh) Vpd dec 20 100 10g
setplot noise2
let pixel_v = onoise_total
setplot noise1
destroy noise1
setplot noise2
destroy noise2

* comparator: output noise over the open-loop bandwidth, referred by the low-frequency gain
noise v(comp) Vcmp_in dec 20 100 10g
setplot noise1
let gain0 = onoise_spectrum[0] / inoise_spectrum[0]
setplot noise2
let comparator_v = onoise_total / noise1.gain0
echo "comparator_gain = $&noise1.gain0"

* up source: current noise integrated on Cint over 512 counts, weighted by the ramp's sinc
noise v(up_node) Vup_level dec 20 100 10g
setplot noise3
let f = frequency
let weight = (sin(pi * f * ramp_time) / (pi * f)) ^ 2
let density = (onoise_spectrum / 1k) ^ 2 * weight
let up_v = sqrt(mean(density) * 0 + integ(density)[length(f) - 1]) / cint
noise v(dn_node) Vdn_level dec 20 100 10g
setplot noise5
let f = frequency
let weight = (sin(pi * f * ramp_time) / (pi * f)) ^ 2
let density = (onoise_spectrum / 1k) ^ 2 * weight
let down_v = sqrt(integ(density)[length(f) - 1]) / cint

* integrator reset kT/C
let reset_v = sqrt(boltzmann * kelvin / cint)

let source_v = max(noise3.up_v, noise5.down_v)
let total = sqrt(noise2.pixel_v ^ 2 + noise4.comparator_v ^ 2 + source_v ^ 2 + reset_v ^ 2)
echo "pixel_noise_mv = $&noise2.pixel_v" 
echo "comparator_noise_mv = $&noise4.comparator_v"
echo "source_noise_mv = $&source_v"
echo "reset_noise_mv = $&reset_v"
echo "column_noise_mv = $&total"
.endc
.end
