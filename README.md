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

## Results

Every figure comes from a run of the testbench named beside it, on the schematic (transistors with junction
areas and estimated wire loads), unless it says otherwise. No block is drawn yet.

Figures of `signoff run signoff/channel.toml` as run by `.ci/run` on a clean clone on 2026-12-23
(schematic). "pending" rows are listed with their reasons in `signoff/pending`.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| function_tt: worst code error of the six-sample sequence | ≤ 1 LSB | 0.054 LSB | | | met |
| sequence: the same at every corner | ≤ 1 LSB | 0.054 LSB | 0.911 LSB | 1.009 LSB | pending |
| power: sequence energy per sample plus powered-down current | ≤ 15 µW | 9.24 µW | (8.18 µW) | | met |
| current_match: worst of 30 mismatch samples | ≤ 1.5 % | 0.90 % | 1.00 % | 0.85 % | met |
| comparator_delay: 1.6 mV step, 0.2 and 0.6 V, -20/27/85 C | ≤ 5 ns | 3.33 ns | 3.72 ns | 3.00 ns | met on the schematic, layout not drawn |
| noise at 85 C (estimate from .noise plus kT/C) | ≤ 0.6 mV | 0.636 mV | 0.613 mV | 0.666 mV | pending |
| standby at 85 C (stretch) | ≤ 200 nA | 2854 nA | 2838 nA | 2919 nA | unmet, stretch |
| uncounted charge per conversion (project's own row) | ≤ 0.02 LSB | 0.034 LSB | | | pending |
| clamp after hold (project's own row) | ≤ 0.2 mV | 0.000005 mV | 0.000002 mV | 0.00004 mV | met (pixel bench) |
| ramp_inl, model_agreement, saving (model) | | | | | model not built |
| logic_bench, logic_reset, flow rows | | | | | not built |

The standby figure includes the reference diode branches (0.8 µA), the always-on
output branches of the sources (0.8 µA), the column bias reference (0.25 µA) and the comparator reference
(1 µA), so it cannot reach 200 nA in a single channel. In an array the references are shared.

At tt the sequence bench measures an LSB of 1.943 mV, a reset level of 0.1799 V, offsets of +0.89 mV (up
ramps) and +0.71 mV (down ramps) and a comparator-path lag of 5.3 to 5.5 ns. The pixel's dark level is
0.645 V at tt, 0.404 V at ss_cold and 0.892 V at ff_hot (pixel bench), which bounds the pixel's own span.
The sources reach their final current 30 to 37 µs after the supplies come up, so the first row must start
later than that after power-up; the benches start it at 70 µs.

![Six rows at tt](docs/sequence_tt.png)

The plot shows COL, VSH and VINT around each conversion of the sequence at tt, with the steering lines and
the comparator enable below. It is written by `python3 -m ondeltaramp.plots RUN docs/sequence_tt.png` from
the sequence bench's run folder.

## Running it

You need ngspice 45 with Verilator support (`ngspice vlnggen`), Verilator, Magic, Netgen and KLayout, the
SKY130 PDK under `$PDK_ROOT` (default `/opt/pdk`), Python 3 with its venv module, and `signoff`, the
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

`make crossings` runs each block's shortest bench once at the crossings of the supply, temperature and
passive ranges (outside CI) and prints a table of their figures.
