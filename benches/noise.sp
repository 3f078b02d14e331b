* channel noise referred to the column, estimate from .noise plus sampled kT/C

* ngspice has no periodic noise analysis and its devices are silent in transient, so each term
* below is a .noise of one block at its operating point in the row, and the terms add as RSS.

* supplies
Vdda vdda 0 {vdd}
Vddpix vddpix 0 {vdd}
Vddd vddd 0 {vddd}

* pixel, column bias and S/H in track mode
* PD is held by a source: the photodiode's own reset noise is excluded from the row.
Vpd pd 0 1.0 ac 1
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
Icmp vdda ibias_cmp 1u
Xcomparator cmp_in cmp_fb cmp_en comp ibias_cmp vdda 0 comparator
Rloop comp cmp_fb 1e9
Cloop cmp_fb 0 1
.nodeset v(cmp_fb)=0.4

* current sources into the integrator level
Iref vdda iref 400n
Xsources iref iup idn vdda 0 isrc
* The currents are sensed by noiseless transresistances of 1 kohm.
Vup_sense iup up_level 0
Vup_level up_level 0 0.4 ac 1
Hup up_node 0 Vup_sense 1k
Vdn_sense dn_level idn 0
Vdn_level dn_level 0 0.4 ac 1
Hdn dn_node 0 Vdn_sense 1k

* temperature for kT/C
Btemperature temperature 0 v=temper

.control
set num_threads=1
op
setplot const
let kelvin = op1.v(temperature) + 273.15
let boltzmann = 1.380649e-23
let cint = 2e-12
let ramp_time = 512 * 10e-9
echo "column_v = $&op1.v(col)"
echo "trip_v = $&op1.v(cmp_fb)"

* pixel, bias and S/H: the total noise on Csh is the sampled noise
noise v(vsh) Vpd dec 20 100 10g
setplot const
let pixel_v = noise2.onoise_total

* comparator: output noise over its open-loop bandwidth, referred by the low-frequency gain
noise v(comp) Vcmp_in dec 20 100 10g
setplot const
let gain0 = noise3.onoise_spectrum[0] / noise3.inoise_spectrum[0]
let comparator_v = noise4.onoise_total / gain0

* sources: current noise integrated on Cint over 512 counts, weighted by the ramp's sinc
noise v(up_node) Vup_level dec 20 100 10g
setplot noise5
let weight = (sin(pi * frequency * const.ramp_time) / (pi * frequency)) ^ 2
let charge = integ((onoise_spectrum / 1k) ^ 2 * weight)
setplot const
let up_v = sqrt(noise5.charge[length(noise5.charge) - 1]) / cint
noise v(dn_node) Vdn_level dec 20 100 10g
setplot noise7
let weight = (sin(pi * frequency * const.ramp_time) / (pi * frequency)) ^ 2
let charge = integ((onoise_spectrum / 1k) ^ 2 * weight)
setplot const
let down_v = sqrt(noise7.charge[length(noise7.charge) - 1]) / cint

* integrator reset kT/C
let reset_v = sqrt(boltzmann * kelvin / cint)

let source_v = max(up_v, down_v)
let total = sqrt(pixel_v ^ 2 + comparator_v ^ 2 + source_v ^ 2 + reset_v ^ 2)
let pixel_mv = 1e3 * pixel_v
let comparator_mv = 1e3 * comparator_v
let source_mv = 1e3 * source_v
let reset_mv = 1e3 * reset_v
let total_mv = 1e3 * total
echo "comparator_gain = $&gain0"
echo "pixel_noise_mv = $&pixel_mv"
echo "comparator_noise_mv = $&comparator_mv"
echo "source_noise_mv = $&source_mv"
echo "reset_noise_mv = $&reset_mv"
echo "column_noise_mv = $&total_mv"
.endc
.end
