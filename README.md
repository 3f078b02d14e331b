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
| isrc | cells/isrc.spice | cascode PMOS up source and low-voltage cascode NMOS down mirror |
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

## Model

The Python model (`ondeltaramp.conversion`, `ondeltaramp.model`, `ondeltaramp.parameters`) converts rows
clock by clock as rtl/ramp_ctrl.sv does, from figures that the bench `model` measures at each corner on the
whole channel with the same netlists as the transistor benches (the drawn blocks extracted):

| figure | measured by |
|---|---|
| one count against VINT, each direction, 0.15 to 0.75 V | a wake-up, then a 300-count ramp from a reset at either end, with the column held at the ramp's end |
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

Every figure below comes from `signoff run` on each configuration in `signoff/`, as run by `.ci/run` on a
clean clone on 2026-12-23 (607 s on 8 cores), unless it names another run. The current sources come from
their drawn and extracted layout. The comparator, the switches and the other blocks are simulated in the
channel as schematics (transistors with junction areas; the column bias, pixel and sample-and-hold with
estimated wire loads). The comparator and the switches are drawn, but the channel does not use their layouts
yet, and the comparator's layout still misses its own row. Their schematics carry no wire loads, since LVS
refuses them, so their figures in the channel read better than the drawn blocks will. "pending" rows are
listed with their reasons in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_tt: worst code error of the six-sample sequence | ≤ 1 LSB | 0.034 LSB | | | met |
| sequence: the same at every corner | ≤ 1 LSB | 0.034 LSB | 0.042 LSB | placement miss | pending |
| frame_column: 30 rows after one reset, worst code error | ≤ 1 LSB | 0.032 LSB | 0.044 LSB | placement miss | pending |
| dark_grey: dark, dark, mid-grey at ff_hot | ≤ 1 LSB | | | 0.177 LSB | met |
| power: sequence energy per sample plus powered-down current | ≤ 15 µW | 9.56 µW | | | met |
| current_match on the extracted sources, 30 samples at each corner | ≤ 1.5 % | 1.31 % worst of the 90 (ff_hot) | | | met |
| noise at 85 C (estimate from .noise plus kT/C) | ≤ 0.6 mV | 0.545 mV | 0.522 mV | 0.580 mV | met |
| steering_charge: uncounted charge per conversion (project's own row) | ≤ 0.02 LSB | 0.044 LSB | 0.113 LSB | 0.086 LSB | pending |
| comparator_delay, schematic in the channel | ≤ 5 ns | 1.87 to 2.80 ns over the 18 points | | | met on the schematic |
| comparator_delay, extracted (comparator configuration) | ≤ 5 ns | 6.05 to 8.16 ns over the 18 points | | | pending |
| switches_charge, extracted (switches configuration) | ≤ 0.008 LSB | 0.0020 LSB | 0.0036 LSB | 0.0040 LSB | met |
| isrc_match, extracted sources alone, 30 samples at each corner | ≤ 1.5 % | met at every corner | | | met |
| width of each drawn block (isrc, comparator, switches) | ≤ 20 µm | 18.56, 19.29, 11.05 µm | | | met |
| standby at 85 C (stretch) | ≤ 200 nA | 3070 nA | 3047 nA | 3136 nA | unmet, stretch |
| ramp_inl, model_agreement, saving (model) | | | | | not built |
| logic_bench: failed checks of the logic bench | 0 | 0 | | | met |
| logic_reset: unknown output bits after reset | 0 | 0 | | | met |
| flow_violations: routing DRC, antenna and unrouted nets of the conversion control | 0 | 0 | | | met |
| flow_slack_slow: worst setup or hold slack, slow library | ≥ 0 ns | 0.362 ns | | | met |
| flow_slack_fast: worst setup or hold slack, fast library | ≥ 0 ns | 0.189 ns | | | met |

The logic rows come from `signoff sim signoff/channel.toml logic --corner tt`; the logic runs in Verilator
and Icarus, where no analog corner applies.

The switches_charge figures come from a later run of the switches configuration, after the block was
redrawn. Each is the worst of up and down ramps at the two levels of the bench.

The placement miss at ff_hot means that the bench stopped on its own check: the sampled columns sit 0.11
to 0.15 LSB below their integer targets there, against 0.1 LSB allowed. The codes of those runs lie within
0.86 LSB of their ideal codes, but no figure is claimed from them.

The noise row is the estimate of the noise bench. The sources' noise is mostly channel noise, and the part
that both currents share cancels between up and down ramps only as far as it is slow against the time
between them. With no cancellation at all the sources give 0.66 to 0.67 mV (`source_bound_noise_mv`) and
the total would be about 0.77 mV at ff_hot.

A still column keeps its code. Over the 30-row column the charge left on Cint against the counter is 0.007
LSB a conversion at tt, 0.004 at ss_cold and 0.027 at ff_hot (`drift_lsb_per_conversion`, frame bench), and
the six-sample sequence, which makes more steps of 16 LSB, gives 0.005, 0.008 and 0.008.
What the steering bench measures per conversion follows the previous ramp's direction and cancels over the
zigzag of a still column.

The rounding phase (where a crossing on an integer LSB lands within the clock period at the first
synchroniser flop) is printed by the sequence benches with its margin to the nearest code threshold:

| corner | phase, up ramps | phase, down ramps | smallest margin |
|---|---|---|---|
| tt | 0.448 | 0.398 | 0.40 |
| ss_cold | 0.654 | 0.584 | 0.35 |
| ff_hot | 0.349 | 0.314 | 0.31 |

The standby stretch row includes the reference diode branches, the always-on output branches of the
sources, the column bias reference and the comparator reference, so it cannot reach 200 nA in a single
channel. In an array the references are shared.

The pixel's dark level is 0.645 V at tt, 0.404 V at ss_cold and 0.892 V at ff_hot (sequence benches), which
bounds the pixel's own span. The sources settle within 33 µs at tt and 44 µs at ff_hot after the supplies
come up, so the benches start the first row at 70 µs.

## Floorplan

![Drawn current sources, on their side](doc/isrc_layout.png)

The channel tiles at a 20 µm pitch. The drawn blocks stand in one column:

| block | width | height |
|---|---|---|
| isrc | 18.56 µm | 434.2 µm |
| comparator | 19.29 µm | 94.7 µm |
| switches | 10.96 µm | 13.36 µm |
| Cint, Csh (two 19 x 26 µm MIM units each) | 19.28 µm | about 53 µm each |

The drawn blocks add up to about 543 µm. The column bias, the sample-and-hold switch and the kit cells that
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
moves the rounding phase, so it is bounded well inside the smallest phase margin (0.31 of a period).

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
`klayout` module, `$PYTHON_EXE` where set). `make crossings` runs each block's shortest bench once at the crossings of the supply, temperature and
passive ranges (outside CI) and prints a table of their figures.
