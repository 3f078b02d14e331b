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
Ibias vdda ibias 250n
Vsh_on sh 0 {vddd}
Vsh_off shb 0 0
Xpixel vddpix pd rst rs col 0 pixel3t
Xbias col col_en ibias 0 colbias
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

* reset window in counts
.include ../cells/window.spice
Vwindow window 0 {n_max + longest_ramp}

* temperature for kT/C
Btemperature temperature 0 v=temper

.control
set num_threads=1
op
setplot const
let kelvin = op1.v(temperature) + 273.15
let boltzmann = 1.380649e-23
let cint = 2e-12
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

* sources: spectra of each current and of their difference
* Noise common to both currents (the PMOS diode and its gate line, the reference diodes) cancels in
* the difference, so the cross term of the two spectra is the shared part. It acts on the net
* position alone, while the rest accumulates with the counts in each direction.
noise v(up_node) Vup_level dec 20 100 10g
noise v(dn_node) Vdn_level dec 20 100 10g
noise v(up_node, dn_node) Vup_level dec 20 100 10g
setplot noise5
let s_up = (onoise_spectrum / 1k) ^ 2
let s_down = (noise7.onoise_spectrum / 1k) ^ 2
let s_difference = (noise9.onoise_spectrum / 1k) ^ 2
let s_shared = (s_up + s_down - s_difference) / 2
let s_up_only = s_up - s_shared
let s_down_only = s_down - s_shared

* search the legal splits of the window: U + D = window, |U - D| <= 255
let window = op1.v(window)
let span = 255
let period = 10e-9
let steps = 16
let worst = 0
let k = -steps
while k <= steps
  let net = span * k / steps
  let up_counts = (window + net) / 2
  let down_counts = (window - net) / 2
  let weight_up = (sin(pi * frequency * up_counts * period) / (pi * frequency)) ^ 2
  let weight_down = (sin(pi * frequency * down_counts * period) / (pi * frequency)) ^ 2
  let weight_net = (sin(pi * frequency * abs(net) * period) / (pi * frequency)) ^ 2
  let charge_up = integ(s_up_only * weight_up)
  let charge_down = integ(s_down_only * weight_down)
  let charge_net = integ(s_shared * weight_net)
  let last = length(charge_up) - 1
  let variance = max(charge_up[last], 0) + max(charge_down[last], 0) + max(charge_net[last], 0)
  if variance > worst
    let worst = variance
    let worst_up = sqrt(max(charge_up[last], 0)) / const.cint
    let worst_down = sqrt(max(charge_down[last], 0)) / const.cint
    let worst_net = sqrt(max(charge_net[last], 0)) / const.cint
    let worst_up_counts = up_counts
    let worst_down_counts = down_counts
  end
  let k = k + 1
end

* Take the shared part over the whole window as well: it cancels only where it is slow against the time
* between the up and the down ramps, so this is its bound when none of it cancels
let weight_window = (sin(pi * frequency * window * period) / (pi * frequency)) ^ 2
let charge_window = integ(s_shared * weight_window)
let shared_window = sqrt(max(charge_window[length(charge_window) - 1], 0)) / const.cint
setplot const
let up_v = noise5.worst_up
let down_v = noise5.worst_down
let shared_v = noise5.worst_net
let source_v = sqrt(noise5.worst) / cint
let window_counts = noise5.window
let up_counts = noise5.worst_up_counts
let down_counts = noise5.worst_down_counts

* integrator reset kT/C
let reset_v = sqrt(boltzmann * kelvin / cint)

let total = sqrt(pixel_v ^ 2 + comparator_v ^ 2 + source_v ^ 2 + reset_v ^ 2)
let pixel_mv = 1e3 * pixel_v
let comparator_mv = 1e3 * comparator_v
let source_mv = 1e3 * source_v
let source_up_mv = 1e3 * up_v
let source_down_mv = 1e3 * down_v
let source_shared_mv = 1e3 * shared_v
let source_shared_window_mv = 1e3 * noise5.shared_window
let source_bound_mv = 1e3 * sqrt(up_v ^ 2 + down_v ^ 2 + noise5.shared_window ^ 2)
let reset_mv = 1e3 * reset_v
let total_mv = 1e3 * total
echo "comparator_gain = $&gain0"
echo "pixel_noise_mv = $&pixel_mv"
echo "comparator_noise_mv = $&comparator_mv"
echo "window_counts = $&window_counts"
echo "split_up_counts = $&up_counts"
echo "split_down_counts = $&down_counts"
echo "source_up_noise_mv = $&source_up_mv"
echo "source_down_noise_mv = $&source_down_mv"
echo "source_shared_noise_mv = $&source_shared_mv"
echo "source_noise_mv = $&source_mv"
echo "source_shared_window_noise_mv = $&source_shared_window_mv"
echo "source_bound_noise_mv = $&source_bound_mv"
echo "reset_noise_mv = $&reset_mv"
echo "column_noise_mv = $&total_mv"
.endc
.end
