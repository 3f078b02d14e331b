# ondeltaramp column channel

ondeltaramp is one column channel of a small-format 3T CMOS image sensor on SKY130 at 1.8 V. It converts the
column voltage of each row, 0.2 to 0.6 V, to an 8-bit code by a difference single-slope conversion. The
integrating capacitor Cint keeps the previous row's value, so each row ramps only across the difference to
the new sample, and the comparator, the sources' steering and the column bias power down for the rest of
the 10 µs row. The clock is 100 MHz. You tile the channel at a 20 µm pitch under the pixel array and share
the references (IREF, IBIAS, IBIAS_CMP, VRST) along the row of channels.

## Operation

Each row samples the column on Csh, wakes the comparator one clock after the hold and takes the sign of
the difference between the held sample VSH and VINT. The conversion control then steers the up or the down
source onto Cint, one count a clock, until the synchronised comparator flips. The counter state is the
integrator's position above the reset level, and the reported code is the state less K = 3 in the ramp's
direction, because the flip reaches the counter through the comparator, a kit buffer, an RC delay and a
two-flop synchroniser. One LSB is IREF·T/Cint, about 1.96 mV at tt, 1.72 mV at ss_cold and 2.25 mV at
ff_hot (the passives move with the corner), so the 0.4 V range spans about 205 codes at tt above a reset
level of 0.18 V.

| clock | action |
|---|---|
| 0 | row_start: column bias on, sources from their idle rail into the column, Csh tracks; on a reset row INT_RST closes |
| 148 | INT_RST opens |
| 150 | SH opens (hold) |
| 151 | comparator on |
| 162 | sign taken; one source steered onto Cint; at least K counts |
| stop | steering back to the column, at the synchronised flip or at code 0 or 255 |
| stop + 1 | CODE and VALID |
| stop + 2 | sources to their idle rail, comparator and column bias off |

A row is a reset row, converting from VRST, when frame_start is asserted with row_start, after rst_n, after
a conversion that saturated at 0 or 255, when the counts since the last reset pass n_max = 512, and after
c_max = 8 conversions. The last bound keeps the charge that each conversion leaves on Cint without being
counted (about 0.03 LSB) from adding up over a frame. Both numbers live in cells/window.spice, which the RTL,
the model and the noise bench read.

The down source holds its count down to 0.2 V through a regulated cascode. An amplifier inside the sources
holds the bottom stacks' drain at the diode's level while the output cascode leaves saturation at the bottom
of the range. The amplifier's tail (about 1.1 µA) stays on with the reference branches, and the sources
settle within 52 µs of a 1 µs supply ramp, so the first row may start 70 µs after power-up.

Because every ramp runs K - 0.5 counts past its sample on average, an up ramp reports 255 for samples above
about 252 LSB and a down ramp reports 0 for samples below about 4 LSB. Both lie outside the 0.2 to 0.6 V
range, and a reset row reaches the low codes again.

## Ports

| port | direction | domain | description |
|---|---|---|---|
| COL | in | analog | column line of the pixel array (pixel follower output) |
| IREF | in | VDDA | 400 nA reference current into the sources |
| IBIAS | in | VDDA | 250 nA reference of the 2 µA column sink |
| IBIAS_CMP | in | VDDA | 1 µA reference of the comparator |
| VRST | in | analog | integrator reset level, 0.18 V |
| SH_L, CMP_EN_L, SRC_EN_L, COL_EN_L, UP_L, DN_L, INT_RST_L | in | VDDD | control lines from ramp_ctrl, buffered inside by kit cells |
| COMP_OUT | out | VDDD | delayed, buffered comparator output to ramp_ctrl |
| VSH, VINT | out | analog | held sample and integrator, for probing only |
| VDDA, VDDD, VSS | supply | | 1.62 to 1.98 V analog and logic supplies, ground |

The conversion control rtl/ramp_ctrl.sv has the ports below. Parameters N_MAX and C_MAX come from
cells/window.spice.

| port | direction | description |
|---|---|---|
| clk | in | 100 MHz clock |
| rst_n | in | asynchronous reset, active low; the next row is a reset row |
| row_start | in | one-clock pulse at the start of each 10 µs row |
| frame_start | in | with row_start, makes the row a reset row |
| comp | in | COMP_OUT, asynchronous, enters a two-flop synchroniser |
| sh, cmp_en, src_en, col_en, up, dn, int_rst | out | control lines to the channel |
| code[7:0], valid | out | the row's code, valid for one clock |

## Results

Every figure below comes from one run of `.ci/run` on a clean clone on 2026-12-24, at commit 3994341
(`signoff run` on each configuration in `signoff/`, 3457 s on 8 cores shared with other runs). The current
sources, the switches and the comparator are simulated from their drawn and extracted layouts in every
channel row. The pixel, the column bias and the sample-and-hold are simulated as schematics with junction
areas. Model figures come from the model bench, whose parameters are measured at the same corner on the same
netlists. The noise row is an estimate from .noise plus sampled kT/C.

The code errors of the sequence and column rows are taken against ideal codes that use each ramp
direction's own offset, measured in the channel by the sequence bench: the level of a ramp steered through
the channel at the comparator's flip, less the ramp's rate times the lag. The reset level and the LSB come
from the integrator transfer at the same corner. The two offsets (offset_up_mv and offset_down_mv) are:

| offset | tt | ss_cold | ff_hot |
|---|---|---|---|
| up ramps | 1.306 mV | 2.266 mV | -0.338 mV |
| down ramps | 1.195 mV | 1.922 mV | -0.422 mV |
| difference | 0.057 LSB | 0.201 LSB | 0.038 LSB |

They are measured with VSH held and VINT floating as in a conversion, so they differ from the
comparator's own DC trip (-1.9 to -1.7 mV at ss_cold in the comparator bench). If you take one offset for
both directions, or the DC trip, the ideal codes move against the channel's transfer by that difference,
and the error you see is larger than in the rows below, most at ss_cold.

| row | limit | tt | ss_cold | ff_hot | source | status |
|---|---|---|---|---|---|---|
| six-sample sequence, worst code error | ≤ 1 LSB | 0.034 | 0.110 | 0.104 | transistors | met |
| 30-row column after one reset, worst code error | ≤ 1 LSB | 0.036 | 0.111 | 0.105 | transistors | met |
| dark, dark, mid-grey | ≤ 1 LSB | | | 0.074 | transistors | met |
| average analog power, 10 µs row | ≤ 15 µW | 14.03 µW | | | transistors | met |
| up/down current match, schematic over 100 samples / extracted over 30 | ≤ 1.5 % | 0.91 / 0.87 % | 1.03 / 0.99 % | 0.81 / 0.76 % | schematic / extracted sources | met |
| comparator delay after a 100 mV step ending 1.6 mV past the trip, 0.2 and 0.6 V, -20 to 85 C (channel) | ≤ 5 ns | 3.62 to 4.18 ns | 3.91 to 4.91 ns | 3.42 to 4.10 ns | extracted | met |
| the same, the comparator's own configuration | ≤ 5 ns | 3.64 to 4.20 ns | 3.94 to 4.95 ns | 3.44 to 4.12 ns | extracted | met |
| noise at 85 C referred to the column | ≤ 0.6 mV | 0.509 mV | 0.496 mV | 0.528 mV | estimate | met |
| ramp INL over 0.2 to 0.6 V | ≤ 0.5 LSB | 0.197 | 0.064 | 0.394 | model | met |
| model against transistors, six samples | ≤ 1 LSB | 0 | | | both | met |
| uncounted charge per row (own row) | ≤ 0.02 LSB | 0.042 | 0.086 | 0.044 | transistors | unmet |
| sources' schematic, current match at -20 C with ss at 1.98 V, tt at 1.62 V and ff at 1.62 and 1.98 V, 100 samples (own row) | ≤ 1.5 % | 1.02 to 1.03 % | | | schematic | met |
| sources alone, current match, 30 samples (own row) | ≤ 1.5 % | 0.87 % | | | extracted | met |
| down cascode loop, phase margin (own row) | ≥ 45 deg | 51.5 deg | 52.3 deg | 50.0 deg | extracted | met |
| sources' start-up after a 1 µs supply ramp (own row) | ≤ 70 µs | 40.8 µs | 43.6 µs | 49.4 µs | extracted | met |
| logic bench failures | 0 | 0 | | | Verilator | met |
| unknown outputs after reset | 0 | 0 | | | Icarus | met |
| flow violations (routing DRC, antenna, unrouted) | 0 | 0 | | | OpenROAD | met |
| worst slack, slow / fast library, 5 % derate | ≥ 0 ns | 0.365 / 0.195 ns | | | OpenROAD | met |
| energy saving on 30 x 40 frames (stretch) | ≥ 5 | 3.09 | 3.36 | 2.99 | model | unmet |
| powered-down current at 85 C (stretch) | ≤ 200 nA | 4190 nA | 4158 nA | 4264 nA | transistors | unmet |

The ramp INL is largest at ff_hot, where the down source's regulated cascode enters triode over the last
counts above 0.2 V and its loop lags a few millivolts behind (see the curves). The drawn comparator's offset
moves with the common mode by about 0.05 LSB, which the INL includes. The uncounted charge is taken over a
whole row. Down conversions carry most of it at tt and ss_cold, and up conversions at ff_hot. The reset
after c_max conversions bounds its sum, and the 30-row column meets its row at every corner. The
powered-down current includes the reference branches and the down cascode's amplifier of one channel, which
an array shares. The comparator delay is the slower output edge after the step, which is the rising edge at
every point (the falling edge takes 1.64 to 4.63 ns). The saving stays near 3 because every row keeps the
sources on from clock 0 and the comparator on from clock 151, and because of the reset after 8 conversions.

Columns that move far between rows use most of the 1 LSB. A column alternating between 20 and 120 LSB
reads one code low after its down steps (worst 0.963, 0.891 and 0.930 LSB at tt, ss_cold and ff_hot),
because a down conversion of 100 LSB counts slightly more per volt than an up one. A reset row high in the
range reads one code high (201 against 200.019 at tt and 200.003 at ff_hot, 121 against 120.091 at
ss_cold), and so does the reset row at 148 LSB of a column that climbs by 16 LSB a row from 20 LSB at tt
(149 against 148.016). That climb reads 0.984, 0.912 and 0.929 LSB off, and a still column 0.036, 0.110
and 0.106 LSB. At ss_cold the pixel's column reaches only 0.404 V, so the columns there stay below
131 LSB. These columns ran on transistors, with the extracted core, through the sequence bench
(`signoff sim` on commit 3994341), outside CI.

## Curves

The curves below are drawn by `make datasheet-plots` from the run folders that `make check` leaves in
`build/signoff/`. Those in this document come from the clean-clone run named under Results.

![One count against VINT for each source and corner (model bench, extracted sources)](currents.png)

The down source's count is within 0.5 % of its mid-range value down to about 0.25 V at every corner. Below that
it falls at ff_hot, by about 2 % at 0.22 V and 5 % at 0.2 V, where the regulated cascode enters triode and
its loop lags the ramp by a few millivolts. This sets the ramp INL at ff_hot.

![Comparator delay after a 100 mV step ending 1.6 mV past the trip, the slower output edge, against temperature and common mode (extracted, in the channel)](comparator_delay.png)

![Noise terms referred to the column at 85 C (noise bench, an estimate from .noise plus kT/C)](noise.png)

![Average analog power at a 10 µs row against the step from the previous row (model bench energies)](power.png)

![The 30-row column at tt on transistors and on the model of the same corner](frame_codes.png)

The pixel's dark level bounds its span. It is 0.645 V at tt, 0.404 V at ss_cold and 0.892 V at ff_hot
(sequence benches), so at ss_cold a 3T pixel spans only about 0.2 to 0.4 V of the channel's range.

## Layout

The current sources, the switches and the comparator are drawn by Magic scripts in `layout/` from the
kit's device generators. Each block is at most 20 µm wide and they stand in one column:

| block | width | height | in the channel's figures |
|---|---|---|---|
| isrc | 18.56 µm | 491.2 µm | extracted |
| switches | 11.05 µm | 13.45 µm | extracted |
| comparator | 16.49 µm | 102.7 µm | extracted |
| Cint, Csh | 19.28 µm | about 53 µm each | two 19 x 26 µm MIM units each |
| ramp_ctrl (OpenROAD, sky130_fd_sc_hd) | 20 µm | 432.5 µm | RTL in every transient |

![Current sources](isrc_layout.png)

![Switches](switches_layout.png)

![Comparator](comparator_layout.png)

## Using the model

The model converts frames for system studies. Run the bench `model` at a corner to measure its figures
into `model_parameters.txt`, then convert your own columns with `ondeltaramp.model.Model.run_column`. The
model carries the sources' currents against VINT, the comparator's offset against the column level, the
rounding phase, the source node's share at steer-on, the fixed charge per conversion and the noise terms,
and it applies the reset rules of the logic exactly.
