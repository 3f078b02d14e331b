# ondeltaramp

ondeltaramp is one column channel of a small-format 3T CMOS image sensor on SKY130 at 1.8 V. It converts
the column voltage of each row (0.2 to 0.6 V) to an 8-bit code with a difference single-slope conversion.
The integrating capacitor keeps the previous row's value, so each row only ramps across the difference
to the new sample. The comparator and the column bias then power down for the rest of the 10 µs row.
The clock is 100 MHz.

## Block diagram

```
  array (testbench)          channel (cells/channel.spice)
  VDDPIX
  PD --[pixel3t]-- COL --+--[samplehold]-- VSH (Csh 2 pF) ---------+ in+  +------------+
       RST RS            |                                         |      | comparator |-- COMP --> kit buffer --> ramp_ctrl
                    [colbias]                                      | in-  | preamp and |            (d_cosim, Verilator)
                         |  dump                                   +------| gain stage |
  IREF -->[isrc]-- IUP --+--[switches]--+-- VINT (Cint 2 pF) -------------+------------+
                -- IDN ----------------|    reset to VRST
  ramp_ctrl outputs --> kit buffers on VDDD --> sh, cmp_en, src_en, col_en, up, dn, int_rst
```

| cell | file | role |
|---|---|---|
| pixel3t | cells/pixel3t.spice | 3T pixel on nfet_01v8_lvt (array cell, used by the testbenches) |
| colbias | cells/colbias.spice | 2 µA column sink with enable |
| samplehold | cells/samplehold.spice | CMOS switch with dummies, Csh = 2 pF on cap_mim_m3_1 |
| isrc | cells/isrc.spice | cascode PMOS up source and low-voltage cascode NMOS down mirror with a regulated output cascode |
| switches | cells/switches.spice | break-before-make steering and the integrator reset T-switch |
| comparator | cells/comparator.spice | PMOS-input preamplifier, second gain stage, power-down |
| integrator | cells/integrator.spice | assembly: Cint, switches and their kit-cell drivers |
| channel | cells/channel.spice | assembly: all blocks and the kit-cell drivers of the logic |
| ramp_ctrl | rtl/ramp_ctrl.sv | conversion control: row sequencer, synchroniser, counter, code correction |

## Operation

One count is one clock period of ramp, so one LSB is IREF·T/Cint, about 1.95 mV at the typical corner with
IREF = 400 nA. The counter state is the integrator's position above its reset level VRST = 0.18 V. Each
row samples the column on Csh, wakes the comparator one clock after the hold, takes the sign of the
difference from the synchronised comparator output, and steers the up or the down source onto Cint until
the comparator flips. The reported code is the state less K = 3 in the ramp's direction, because the flip
reaches the counter through the comparator, a kit buffer and a two-flop synchroniser.

| clock | action |
|---|---|
| 0 | column bias on, sources from their idle rail into the column, Csh tracks the column; on a reset row INT_RST closes |
| 148 | INT_RST opens |
| 150 | SH opens (hold) |
| 151 | comparator on |
| 162 | sign taken from the synchronised comparator output; ramp starts: one source steered onto Cint, one count a clock, at least K counts |
| stop | steering back to the column, at the synchronised flip or at code 0 or 255 |
| stop + 1 | code and VALID out |
| stop + 2 | sources to their idle rail, comparator and column bias off |

A reset row converts from VRST. It is the frame's first row, the first row after rst_n, or the row after a
conversion that saturated at 0 or 255 or that brought the counts since the last reset past 512.

The down source must hold its current while VINT falls to 0.2 V, where its low-voltage cascode leaves
saturation. A small amplifier in the sources (a 24/2 PMOS pair on n2k and n4k, a mirror of 2/12 NMOS loads,
two source units of tail current and a 0.73 pF MIM) drives the cascode's gate and holds the bottom stacks'
drain n4k at the diode's n2k, so the bottoms keep their current and their drain charge still down to the
bottom of the range. The amplifier's offset moves the down current by about 0.085 % per mV at ss_cold, so
its pair and loads are sized for about 1.3 mV rms. The loop crosses over near 0.6 to 1.5 MHz, and the
configuration of the sources holds its phase margin and its start-up from the supply ramp on the extracted
layout.

## Model

The Python model (`ondeltaramp.conversion`, `ondeltaramp.model`, `ondeltaramp.parameters`) converts rows
clock by clock as rtl/ramp_ctrl.sv does, from figures that the bench `model` measures at each corner on the
whole channel with the same netlists as the transistor benches (the drawn blocks extracted):

| figure | measured by |
|---|---|
| one count against VINT, each direction, 0.15 to 0.75 V | a wake-up, then a 360-count ramp from a reset at either end, with the column held beyond the ramp's end or at the bottom of the range |
| comparator offset against the column level, rounding phase | the sequence bench's offset runs at 0.22, 0.4 and 0.6 V |
| source node's share at steer-on, fixed charge per conversion | ten conversions of set lengths and column positions, fitted per direction |
| conversion energy, fixed and per count, powered-down power | VDDA over the same conversions |
| sampled noise (pixel, comparator), kT/C, the sources' current spectra | the noise bench's .noise runs |

Nothing is cached: each run writes its figures to `model_parameters.txt` in its run folder and reads them
back, and a truncated or garbled file stops it. From these the model prints the ramp INL of each direction
over 0.2 to 0.6 V (code transitions against their end-point line), the worst code error over the 1558
six-sample sequences made of steps of 0, 1 and 16 LSB either way inside the range, the code error of six
kinds of 30 x 40 frames with and without noise, and the conversion energy of those frames against the same
channel resetting its integrator every row. Noise is drawn with a fixed seed. The bench `agreement` runs the
six-sample sequence on transistors and converts the same sampled columns on the model of that corner.

## Logic bench and reset test

The conversion control is checked on its own, against the Python model of the channel, by two benches
that signoff runs as the bench `logic`. N_max and c_max are read from `cells/window.spice` for both the RTL
and the model.

The Verilator testbench `tb/ramp_ctrl_tb.sv` drives rst_n, frame_start and row_start with rows of 1000
clocks and places a behavioural analog part around the unchanged RTL. VINT moves by one step for each
clock that up or dn is asserted, VSH holds the row's sample, and the comparator output flips the rounding
phase after VINT crosses VSH plus the offset, so the synchroniser's first flop sees a crossing at x counts
into the ramp at clock ceil(x + phase). The model (`ondeltaramp.conversion`) converts the same samples with
the same figures:

| figure | up | down |
|---|---|---|
| step | 1.953 mV | 1.949 mV |
| rounding phase | 0.448 | 0.398 |
| comparator offset | 0.4 mV | 0.4 mV |
| reset level | 0.18 V | 0.18 V |

The testbench compares each row's code, its count of VALID clocks and whether INT_RST was asserted (the
reset row) with the model's, and checks that every output is low while rst_n is asserted. It prints one
line for each failed check, naming the case and row, and then `failures = N`. A sample whose flip would
land within 0.02 clock of an edge is moved up by 0.05 LSB, so that the testbench's 1 ps time step never
decides a code.

| case | rows |
|---|---|
| step_0 to step_16, step_32, step_64, step_128, step_247 | steps of that many LSB up and down from a still column |
| early_flip | samples within 0.005 to 0.04 LSB of VINT on either side, so the minimum ramp of K counts applies |
| early_flip_forced | a comparator that decides against VINT at the sign clock and flips as the ramp starts |
| saturate_top, saturate_bottom | conversions that end at 255 or 0, a reset row below VRST, and the reset rows that follow |
| range_ends | samples within K counts of either end of the range |
| counts_bound | steps of 200 LSB that take the counts since the last reset past N_max |
| conversions_bound | 19 small steps, with a reset row after every c_max conversions |
| reset_in_row | rst_n asserted during a ramp and before one, then a reset row without frame_start |
| row_start_in_ramp | a second row_start during a ramp, after which the counter must still follow VINT |
| no_frame_start, frame_start_in_column | the first row after rst_n without frame_start, and frame_start within a column |

Because every ramp runs K counts past its sample, an up ramp reports 255 for a sample above about 252 LSB
and a down ramp reports 0 for one below about 4 LSB. A reset row reaches the low codes with an up ramp.

The Icarus reset test `tb/ramp_ctrl_reset_tb.sv` holds rst_n low with unknown and then random inputs,
releases it with defined inputs, and checks each of the 16 output bits for X or Z in reset, after the
release and through the first clocks of a row. It prints `unknown_outputs = N`.

Run both into `build/logic`:

    make logic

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

The rounding phase (where a crossing on an integer LSB lands within the clock period at the first
synchroniser flop) is printed by the sequence benches: 0.435 and 0.411 (up, down) at tt, 0.678 and 0.621 at
ss_cold, 0.351 and 0.339 at ff_hot, so the smallest margin to a code threshold is 0.32 of a period. The
datasheet, doc/datasheet.md, gives the ports, timing and curves.

## Floorplan

![Drawn current sources, on their side](doc/isrc_layout.png)

The channel tiles at a 20 µm pitch. The drawn blocks stand in one column:

| block | width | height |
|---|---|---|
| isrc | 18.56 µm | 491.2 µm |
| comparator | 16.49 µm | 102.7 µm |
| switches | 11.05 µm | 13.45 µm |
| Cint, Csh (two 19 x 26 µm MIM units each) | 19.28 µm | about 53 µm each |

The drawn blocks add up to about 610 µm. The column bias, the sample-and-hold switch and the kit cells that
drive the switches are not drawn yet. Cint and Csh lie on the MIM layer and can sit above the devices.

![Six rows at tt](doc/sequence_tt.png)

The plot shows COL, VSH and VINT around each conversion of the six-sample sequence at tt, with the steering lines and
the comparator enable below. It is written by `python3 -m ondeltaramp.plots RUN doc/sequence_tt.png` from
the sequence bench's run folder.

## Layout of the conversion control

The conversion control is laid out on sky130_fd_sc_hd by the stock OpenROAD flow in `$FLOW_HOME`
(platform sky130hd), which runs where it is installed with its work folders in `build/flow/`. The
design's settings are in `flow/config.mk`, its constraints in `flow/constraint.sdc` and its power grid
in `flow/pdn.tcl`. N_MAX is read from `.param n_max` in `cells/window.spice`, as for the co-simulation.
The flow repairs timing at the slow and the fast library together. Afterwards the routed design is timed
again in OpenROAD with each library alone, the routed parasitics and the same SDC.

| constraint | value |
|---|---|
| clk | 100 MHz, 0.1 ns uncertainty |
| rst_n, row_start, frame_start | input delay 2 ns (20 % of the period) late and 0 early, driven by a buf_2 |
| outputs | output delay 2 ns late and 0 early, 10 fF load (the channel's kit buffers and their wires) |
| comp | at most 1 ns to the first synchroniser flop, no hold check |
| derate | 0.95 early, 1.05 late |
| libraries | ss_100C_1v60 (slow), ff_n40C_1v95 (fast), hold repaired to 0.1 ns |

The comparator output is asynchronous, so its hold check is dropped. Its delay into the synchroniser
moves the rounding phase, so it is bounded well inside the smallest phase margin (0.32 of a period).

The die is as wide as the channel's 20 µm pitch. The platform's power grid spaces its met4 straps 27 µm apart
and does not fit a core of 17.5 µm, so `flow/pdn.tcl` places one thin VDD and one thin VSS strap. In a
die this narrow the vertical tracks are what limits routing. Dies of 411 and 479 µm height also routed
without violations with these settings.

The figures below, and the flow rows under Results, come from `signoff sim signoff/channel.toml flow --corner tt`.

| figure | value |
|---|---|
| die | 20 x 432.48 µm (8650 µm², 21.6 times as tall as wide), 157 rows |
| cells | 509 instances with the tap cells (60 flip-flops), 4323 µm², 58 % of the core |
| routing DRC, antenna, unrouted nets | 0, 0, 0 |
| worst slack, slow library | 0.362 ns (setup, the 1 ns bound on comp; the count since the last reset has 0.49 ns) |
| worst slack, fast library | 0.189 ns (hold, a code register's own feedback) |

The flow leaves these views in `build/flow/results/sky130hd/ramp_ctrl/base/`:

| view | file |
|---|---|
| netlist after synthesis | 1_2_yosys.v |
| routed netlist | 6_final.v |
| layout database | 6_final.odb, 6_final.def |
| GDS | 6_final.gds |
| parasitics | 6_final.spef |

Its reports (`5_route_drc.rpt`, `drt_antennas.log`, `6_finish.rpt`) are in
`build/flow/reports/sky130hd/ramp_ctrl/base/`, and its logs under `build/flow/logs/`. The paths of the
timing at each library are in `build/flow/retime_slow.rpt` and `build/flow/retime_fast.rpt`.

## Running it

You need ngspice 45 with Verilator support (`ngspice vlnggen`), Verilator, Magic, Netgen and KLayout, the
SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`), OpenROAD-flow-scripts with OpenROAD and Yosys (its
`flow` folder in `$FLOW_HOME`, default `/opt/orfs/flow`), Python 3 with its venv module, and `signoff`, the
project's sign-off command. Only a run of `signoff run` whose last line reads SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`.

Both commands below set up what they need first: a Python environment in `build/venv` with the package and
its test and plot extras, the conversion control built into `build/cosim/ramp_ctrl_cosim.so`, and the
drawn blocks built into `build/layout/` from their Magic scripts.

Run the six-sample sequence at the typical corner. It prints each step as it goes (integrator transfer,
offsets and rounding phases, photocurrent search, each row's code) and then the codes against the ideal
codes:

    make sequence

Run the tests (pytest on the measurement code, then `signoff run` on every configuration in `signoff/`):

    make check

Lay out the conversion control and print its three flow figures (about 5 minutes on two threads):

    make flow

`make pictures` redraws the layout pictures in `doc/` from the drawn blocks (it needs a Python with the
`klayout` module, `$PYTHON_EXE` where set). `make -j3 crossings` runs each block's shortest bench, the
model, the sources' loop gain and their start-up once at the crossings of the supply, temperature and
passive ranges (outside CI, about 15 minutes on three cores) with the drawn blocks extracted, and prints a
table of their figures. The design notes keep the last table.
