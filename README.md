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
                    [colbias + clamp]                              | in-  | preamp and |            (d_cosim, Verilator)
                         |  dump                                   +------| gain stage |
  IREF -->[isrc]-- IUP --+--[switches]--+-- VINT (Cint 2 pF) -------------+------------+
                -- IDN ----------------|    reset to VRST
  ramp_ctrl outputs --> kit buffers on VDDD --> sh, cmp_en, src_en, col_en, clamp_en, up, dn, int_rst
```

| cell | file | role |
|---|---|---|
| pixel3t | cells/pixel3t.spice | 3T pixel on nfet_01v8_lvt (array cell, used by the testbenches) |
| colbias | cells/colbias.spice | 2 µA column sink and the column clamp |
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
| 151 | clamp and comparator on |
| 161 | sign taken from the synchronised comparator output |
| 162 | ramp starts: one source steered onto Cint, one count a clock, at least K counts |
| stop | steering back to the column, at the synchronised flip or at code 0 or 255 |
| stop + 1 | code and VALID out |
| stop + 2 | sources to their idle rail, comparator, clamp and column bias off |

A reset row converts from VRST. It is the frame's first row, the first row after rst_n, or the row after a
conversion that saturated at 0 or 255 or that brought the counts since the last reset past 512.

## Results

Every figure comes from a run of the testbench named beside it, on the schematic (transistors with junction
areas and estimated wire loads), unless it says otherwise. No block is drawn yet.

RESULTS_TABLE

## Running it

You need ngspice 45 with Verilator support (`ngspice vlnggen`), Verilator, the SKY130 PDK under
`$PDK_ROOT`, Python 3 with numpy and scipy, and `signoff`, the project's sign-off command. Only a run of
`signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
on the pending list in `signoff/pending`.

Run the six-sample sequence at the typical corner, which prints the codes against the ideal codes:

    make sequence

Run the tests (pytest on the measurement code, then `signoff run` on every configuration in `signoff/`):

    make check

`make` alone builds the conversion control into `build/cosim/ramp_ctrl_cosim.so` for the transients.
