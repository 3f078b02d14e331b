# Design notes

Each entry is a failure met while the channel was designed, with its cause and the fix. Figures are from
schematic simulations at the corner named.

## Pixel, column bias and sample-and-hold

**Dark level of 0.31 V at ss_cold.** The narrow lvt follower (1/0.5) and reset device (0.42/0.15) had a high
threshold, so a soft reset from 1.62 V left too little on the photodiode. The follower is now 4/1 and the
reset device 0.42/0.5, which raises the dark level to 0.40 V.

**Column-bias mirror noise.** A 1/2 diode gave 161 µV of the 183 µV sampled on Csh, because its thermal noise
is multiplied by the mirror ratio. A 2/4 diode with an 8 × 2/4 sink adds gate capacitance that filters it,
and the total is 142 µV at ff_hot.

**Clamp on while sampling.** The clamp and the pixel follower share the 2 µA sink like a differential pair, so
a clamp enabled during sampling moved a 0.2 V pixel by 26 to 35 mV. It was then raised one clock after the
hold, which still lifted the column 12 to 22 mV above the held sample at steer-on. The source node carried
that difference onto Cint in every conversion, and a still column drifted by about 0.1 LSB a row. The clamp
is removed. A bright row saturates at 0 and makes the next row a reset row, so it needs no clamp.

**Pixel transfer read at the wrong time.** At 85 C a soft reset still depends on how long the photodiode has
floated since power-up. A transfer run that read every pixel early, or at the first row's time only, placed
the later rows of a 30-row column 0.11 to 0.16 LSB low at ff_hot. The search now reads the first row's
pixel at its own time and every later row's at the second row's time, by which the photodiode's history has
settled to within a few hundredths of an LSB.

## Current sources and switches

**No headroom for the NMOS copy at ss_cold.** A PMOS overdrive of 0.5 V left only 0.09 V on the PMOS gate
line for the copy that feeds the NMOS diode. The PMOS now runs at about 0.35 V overdrive with more area.

**Cascode gate on the bottom gate.** Tying the NMOS cascode gate to the bottom gate left the bottoms at 0.23 V.
A separate diode from IREF at 1/27 of the cascode's W/L now sets them near 0.13 V.

**Bow from DIBL.** Strong-inversion bottoms in triode turned cascode DIBL into 1.7 % bow over 0.2 to 0.6 V.
Saturated bottoms near weak inversion, about 2000 µm² each, fixed it.

**INT switch too small.** A 0.42/0.15 NMOS passes only 380 nA at 0.7 V at ss_cold, and one mismatch sample
collapsed the up source. The steering switches are 1/0.15.

**PMOS segment width.** Diode segments 4 µm wide ran 7 % stronger per µm than the 10 µm copies. Every PMOS now
uses the same 10 µm unit.

**Idle on the rails.** Idling the up source on VSS made its INT switch leak 3.5 pA at Vgs = 0 at ff_hot. Both
sources idle on VRST, where their currents cancel to the mismatch.

**Steps into the bias lines.** Wide cascodes carried output steps into the bias lines and left 0.24 LSB of
uncounted charge per conversion. Smaller cascodes (14/1.4) brought it to about 0.04 LSB.

**Wake-up into the column.** A source woken from VRST onto the column 110 ns before the ramp disturbs the IREF
and NMOS gate lines, which settle over microseconds, and the down source leaves 0.03 to 0.07 LSB per
conversion. The sources now leave their idle rail at clock 0, with the column bias.

**Slow reference after power-up.** The PMOS gate line (about 20 pF) starts near VDDA after the supply ramp and
is slewed by the 400 nA reference alone, so the currents settled only 58 to 64 µs after power-up. A start-up
kick (a 0.2 pF MIM coupling the supply ramp onto a node that pulls the PMOS gate line down and lifts the NMOS
gate line until the NMOS line nears its operating point) halves this to 30 to 37 µs. The rest is the gate
lines' own small-signal settling (poles near 33 and 58 kHz), which no aid that switches itself off can
shorten. The first row therefore starts 70 µs after power-up in the sequence bench. A first kick that was
too strong held the PMOS gate near 0 V and overshot the currents to 2 µA.

**INT switch charge on VINT.** Up ramps crossed about 0.4 LSB early and down ramps about 0.2 LSB late against
the measured offsets, and rows 4 and 6 of the sequence read one code low. The INT switch's channel charge
estimates at about a quarter LSB on VINT while the switch is on, which fits that pattern. Half-size dummies on
VINT, driven by the complement, were added; afterwards row 4 read right and row 6 still read one low, which
the lag delay line below then mended.

**Down conversions leave charge.** Each down conversion on the whole channel left about 0.15 LSB on VINT and
each up conversion about 0.04 LSB. Taking one term away at a time showed the causes: the clamp's lift of the
column (above), the comparator's wake-up kick times the source node's share (0.047 LSB at tt for each
direction with the clamp gone), and a part that depends on the previous ramp's direction. The last is the
node's share of the K - 0.5 counts by which the ramp overshoots the sample, so it alternates in sign over a
still column and cancels. With the kick cut and the down node smaller, a 30-row column drifts by 0.002 to
0.006 LSB a conversion at tt and ss_cold.

**NMOS cascodes on IREF.** With the output cascodes' gates on IREF, the NMOS bottom devices stayed below
saturation and the down current bowed by 0.5 to 0.8 % over 0.2 to 0.6 V. A separate cascode bias (ncas)
puts the bottoms at 0.16 V.

**Noisy reference diodes.** Weak-inversion reference diodes (xn0, xn1) gave most of the shared source noise.
Strong-inversion 1.2/18 devices replaced them.

**Slow start-up at a third of the current.** With the PMOS diode at a third of IREF, the currents took 70 µs
to settle. At two thirds they settle within 41 to 44 µs at the extreme corners, before the first row at 70 µs.

**Shared inner nodes against LVS.** Series stacks of parallel units with shared inner nodes did not match
the drawn parallel chains. The schematic now has separate chains, as drawn.

**Cascode bias device in a bad model bin.** A 1/10 PMOS for the cascode bias stopped every transient at ss and
-20 C, because BSIM4's parameter check finds a negative Pclm in the w = 1 bin under the hsa compatibility
mode. It is 1.2/10.

**Switch too weak at ss_cold.** A 1/0.15 standard-Vt INT switch passed only 2.6 µA at 0.7 V at ss_cold. The INT
and DUMP switches are two-finger 0.88/0.2 low-Vt devices with VINT on the shared middle diffusion, which
also halves their junction leakage onto VINT.

**Unequal switch edges.** INT opened 30 to 80 ps after DUMP closed at steer-off, about 0.005 LSB a conversion,
and the steer-off gap reached 0.51 ns at ss_cold through a slow nor3. DUMP is now driven by a nor2 and two
inverters, which match INT's nand2 and inverter within about 10 ps.

**Down cascode out of saturation at the bottom of the range.** The model's down ramps lost up to 6 % of
their count below 0.26 V at tt and 21 % at 0.18 V at ff_hot, while the DC currents bench showed only 0.1 %.
The down source's cascode leaves saturation there, and its channel charge then loads VINT. The bottom stack
(inversion coefficient about 2) needs about 0.16 V itself, the cascode about 0.12 V at 85 C. Attempts, by
raw INL of a 300-count down ramp at ff_hot on the schematic: 14/1.4 cascodes with the 2/16 bias diode
1.79 LSB; 14/1.4 with 4/16 or 6/16 diodes 0.57; 10/1 with 3/16 0.59, with 4/16 0.50; the bottom stack as
2 x 6 or 1 x 12 units 0.37 to 0.53 (with a bow from the compressed stack and more mismatch). The design now
uses 10/1 cascodes with a 3/16 diode, because a 4/16 diode took the sources' own match to 2.18 % at tt. The
model gives 0.61 LSB at ff_hot with it, and the row stays open.

**Regulated down cascode (not adopted).** A fourth attempt held n4k at the diode's n2k with a small
amplifier driving a 1/0.5 cascode: 2/1 PMOS followers in their own wells lift both nodes by about 0.6 V into
a 2/2 NMOS pair with a 1/4 PMOS mirror and a 133 nA tail, compensated by 50 fF on the cascode gate. Figures
on the schematic, with `signoff sim` of each bench:

| Bench, corner | Plain cascode | With the loop (schematic) |
|---|---|---|
| model, ff_hot: ramp_inl_down_lsb | 0.614 (CI, extracted) | 0.284 |
| model, tt: ramp_inl_down_lsb | 0.468 (CI, extracted) | 0.147 |
| steering, tt: uncounted_down_lsb (window from before the wake-up) | +0.024 (schematic) | +0.003 |
| noise, ff_hot: source_down_noise_mv | 0.359 (schematic) | 0.526 |
| noise, ff_hot: column_noise_mv | 0.574 (schematic) | 0.681 |

The loop also showed what sets the sources' share at steer-on. The long bottom stack sits near the edge of
saturation, so its channel charge moves with its drain, and a step on the output reaches that drain through
the cascode's finite gain. In a deck of the source alone (ff, 85 C, ideal 2 pF) the stack took about 15 nA of
the 400 nA while n4k fell 3 mV in 200 ns. The loop holds the drain still and removes that share.

The noise is what stops it. The loop peaks near 1 to 3 MHz, and inside its bandwidth the pair's noise sits
on n4k and reaches the output through the same channel charge. A slower loop (three tail units, 8/2 pair,
4/0.5 cascode, 800 fF) brought the noise to 0.599 mV at ff_hot, but the bottom of the down ramp then lagged
again (end-point INL of the crossing times in the source deck 0.41 counts, against 0.38 with the fast loop
and 0.81 without a loop), and at ss_cold the down source stalled in the steering bench (down LSB 0.61 mV).
A reset window of 384 counts instead of 512 gains about 0.02 mV (0.577 mV with the slow loop), which is not
enough margin for the drawn comparator. The design keeps the plain cascode. An amplifier that takes over only
near the bottom of the range, or one with several times the current, are the next candidates.

**Down cascode helped only near the bottom (not adopted).** A loop that stays off at mid-range cannot add
noise at 0.4 V, but it also cannot mend the ramp. In a deck of the source alone (ff, 85 C, 2 pF from 0.66 V)
n4k does not hold until a knee. It falls steadily, by 1 mV at 0.4 V, 2 mV at 0.3 V and 4.7 mV at 0.2 V,
and the crossing times bow over the whole range. An ideal amplifier with a dead zone (a behavioral source
on a 1/0.5 cascode beside xn4k) showed this. Holding n4k at n2k everywhere left an end-point INL of the
2.5 mV crossing times of 0.42 counts, against 1.16 with the plain cascode. With a 2 mV dead zone it left 0.98, and with 4 mV 1.24, while the cascode and amplifier mismatch alone is a
few millivolts. A dead zone therefore cannot be set wide enough for mismatch and narrow enough for the INL.

The plain cascode has no better size either. In the same deck 5/1, 20/1, 10/0.5, 10/1.5, 10/2, 20/2 and
3/0.5 (ncas diode re-sized to keep n4k) gave 1.07 to 2.6 counts, and 3/16 for the ncas diode lies between
2/16 and 4/16, which both read worse.

A full loop with more current and a larger capacitor reaches the INL but not the noise. Figures on the
schematic, from `signoff sim signoff/channel.toml BENCH --corner C --schematic` (startup from
`signoff/isrc.toml`). The loop has 2/1 followers on 4/16 bias sources, four 1.2/18 tail units in parallel, an
8/2 pair, a 4/4 mirror, a 2/0.5 cascode and 800 fF:

| Bench, corner | Plain cascode | Full loop, 800 fF |
|---|---|---|
| model, ff_hot: ramp_inl_down_lsb | 0.595 | 0.317 |
| model, tt: ramp_inl_down_lsb | 0.459 | 0.173 |
| noise, ff_hot: column_noise_mv | 0.574 | 0.596 |
| noise, tt: column_noise_mv | 0.538 | 0.561 |
| noise, ss_cold: column_noise_mv | 0.515 | 0.539 |
| startup, ss_cold: idn_na | 390.7 | 12.3 |

At ss_cold and 1.62 V the loop settles with the cascode off and the down current near 12 nA, so the model
bench finds no comparator flips. In that operating point the pair's tail node sits within 10 mV of the
mirror node, so the pair has no headroom. The pair's noise on n4k reaches the output through the stack's
channel charge over the loop's bandwidth, and it fell only slowly as the capacitor grew: 0.596 mV at ff_hot
with 800 fF, 0.590 mV with 1.8 pF and 0.588 mV with 3.2 pF (six tail units). Raising n2k and n4k with a
narrower ncas diode also lowers the noise (0.587 mV with the 50 fF loop and a 0.5/16 diode), but n4k then
sits near 0.2 V and the loop has no headroom at the bottom of the range.

**Regulated down cascode, drawn (not adopted).** With the drawn comparator the channel's noise fell to 0.52 mV
at ff_hot, which left room for a loop, so one was drawn into the sources (18.56 x 484.8 µm against 434.2 µm).
It has low-Vt 8/4 followers, each in its own well on a 4/16 bias source, an lvt 8/2 pair on four 1.2/18 tail
units, an 8/2 PMOS mirror, 200 fF on the gate of a 2/0.5 cascode. Standard-Vt followers lifted the inputs by
1.1 V at ss_cold, where the pair had no drain headroom and the loop settled with the cascode off. Low-Vt
followers with a low-Vt pair keep the tail at 0.15 V (ff, 85 C) to 0.30 V (ss, -20 C). 2/1 followers set n4k
a few millivolts off n2k, and the match then failed (4.5 % at ss_cold on the schematic).

The loop leaves n2k where the ncas diode puts it, and that decides between two rows. n2k is about 0.105 V at
ss_cold and 0.14 V at ff_hot. At ss_cold the bottom stacks are then barely saturated, so the amplifier's
offset moves the down current, and at ff_hot a higher n2k leaves the loop no room at 0.2 V. Figures with the
sources, switches and comparator extracted, from `signoff sim` of each bench (30 samples for the match):

| ncas diode | current_match tt / ss_cold / ff_hot | ramp_inl_down_lsb tt / ff_hot | column_noise_mv ff_hot |
|---|---|---|---|
| 3/16 (as now) | 0.93 / 1.94 / 1.03 % | 0.16 / 0.23 (sources as schematic) | 0.564 |
| 2.5/16 | ss_cold 1.68 % | 0.195 / 0.362 | |
| 2/16 | 0.88 / 1.22 / 0.75 % | ff_hot 0.648 | 0.548 |

No diode meets both rows, so the plain cascode stays. A bias for n2k that falls with temperature (a cascode
in stronger inversion over a weaker diode) or larger followers are the next candidates.

**Regulated down cascode with a PMOS pair (adopted).** The earlier loops lifted n2k and n4k through
followers into an NMOS pair, so the followers' mismatch stood in series with the pair's, and n2k sat near
0.105 V at ss_cold, where the bottom stacks are barely saturated and every millivolt of offset moves the
down current. The adopted loop takes n2k and n4k straight onto a 4/2 PMOS pair. At 0.1 to 0.15 V its
inputs leave room for a 4.5/16 tail unit from pg, and the pair's own Vsg (about 1.05 V at ff_hot) lifts
its output well above the cascode's gate level. Loads are 1/4 NMOS devices, the cascode is a low-Vt 4/0.5
device in weak inversion, and a 0.4 pF MIM on the cascode gate sets the crossover.

The design was found in a short deck of the sources alone, outside CI: a 300-count down ramp from 0.66 V
on a 2 pF MIM through the switches' schematic, with the crossing times of VINT against their end-point
line over 0.2 to 0.6 V, in counts.

| Down sink | tt | ss_cold | ff_hot |
|---|---|---|---|
| Plain 10/1 cascode on ncas (3/16 diode) | 0.478 | 0.436 | 0.707 |
| Ideal amplifier (gain 300, no delay), 10/1 cascode | 0.105 | 0.071 | 0.201 |
| Ideal amplifier, 2/0.5 cascode | 0.022 | 0.019 | 0.036 |
| PMOS pair, 1 uA tail, 50 fF (crossover 8 MHz, 18 to 45 degrees) | 0.093 | 0.058 | 0.275 |
| PMOS pair, 0.5 uA tail, 0.4 pF (crossover 1.3 MHz, 63 degrees or more) | 0.123 | 0.052 | 0.333 |

The ideal amplifier showed that the 10/1 cascode's own channel charge in triode still costs 0.2 counts
at ff_hot, so the cascode is now short. With a real amplifier what is left comes from the loop's tracking
near the bottom of the range. The cascode gate must rise fastest over the last few counts, where the
cascode enters triode, and n4k lags by a few millivolts, which the bottoms' drain charge turns into lost
counts. A faster loop
(50 fF) tracked better but had 18 to 27 degrees of phase margin, and with a larger 8/4 pair it oscillated
(model ramp INL of 3.6 LSB at tt and 11 at ff_hot).

The ncas diode decides between the ramp at ff_hot and the match at ss_cold, because it sets n2k at both.
Figures from `signoff sim signoff/channel.toml model|currents --corner C` with this loop in the sources'
schematic (switches and comparator extracted, 30 samples for the match):

| ncas diode | ramp_inl_lsb tt / ss_cold / ff_hot | current_match ss_cold |
|---|---|---|
| 3/16 (n2k 0.105 V at ss_cold) | ff_hot 0.227 | 1.72 % |
| 2.6/16 | 0.192 / 0.067 / 0.294 | 1.20 % |
| 2.5/16 (adopted) | 0.197 / 0.068 / 0.320 | 1.15 % |
| 2/16 (n2k 0.131 V at ss_cold), 8 MHz loop | 0.170 / not run / 0.219 | 1.45 % |

With the 2.5/16 diode and this loop the schematic gives current_match 1.00 / 1.15 / 0.85 % (tt / ss_cold /
ff_hot), better than the plain cascode, because the output cascode's own mismatch no longer reaches n4k.
The column noise is 0.526 / 0.511 / 0.548 mV with the 2.6/16 diode, against 0.523 at ff_hot with the plain
cascode. The loop's tail adds about 1 uW, and the sequence bench's power at tt is 12.9 uW.

A loop that is too slow (four times the capacitor, or half the tail) still meets the row (0.34 and
0.38 LSB at ff_hot), so such a slip is not a fault that the model could catch. An ncas diode of the
reference diodes' width (1.2/16) puts n2k near 0.22 V at ff_hot and the model's INL at 1.62 LSB, while
the match holds (1.05 %), so that slip is the planted fault of the model.

**The loop drawn.** The amplifier sits between the NMOS cascodes and the reference row: the loads between
the cascodes, the pair as two 2/2 fingers a side in one row (dummy, A, B, B, A, dummy) in a well of its
own with its tail above, and the 0.4 pF MIM over the tail and the flat ncas diode. The sources grew from
434.2 to 450.3 µm. In the clean-clone CI run at commit d5f7ef0 the extracted sources give ramp_inl 0.204 /
0.073 / 0.353 LSB (tt / ss_cold / ff_hot), current_match 1.18 / 1.33 / 1.03 %, column noise 0.524 / 0.510 /
0.546 mV, a phase margin of 62.8 to 65.3 degrees and a start-up of 38 to 47 µs. The INL at ff_hot is
0.03 LSB worse than the schematic's. Copies of the extracted netlist in the short deck traced it to n4k's
wiring (45 fF, mostly the NMOS array's straps: 16.8 fF to ng, 14.6 fF to VSS, 8.9 fF to n2k) and to the
plate capacitance that Magic extracts inside the MIM cell on nreg (about 18 fF). The array's track plan was
left as it was.

**Whole columns with the loop.** Held-out columns ran through the sequence bench outside CI, with the
current sources, switches and comparator extracted (`signoff sim` on a configuration that adds them to
the channel's): a still column at 20 LSB for sixteen rows, a climb from 20 LSB in 16-LSB steps for twelve
rows, a descent from 200 LSB in 16-LSB steps, and a zigzag between 20 and 120 LSB for twelve rows. At
ss_cold the pixel's column reaches only 0.404 V (about 131 LSB), so there the climb stops at 116 LSB and
the descent starts at 120 LSB, and both then hold still. The plain cascode is the design of commit
9883089, the loop that of commits c8826f8 and 8116998 (the same circuits). Worst |code - ideal| in LSB,
with the drift against the counter before the reset in LSB a conversion:

| Column | Down sink | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| still | loop | 0.030 (-0.010) | 0.107 (-0.013) | 0.100 (0.003) |
| climb | plain cascode | 0.035 (drift 0.031) | not run | 1.015 (0.044) |
| climb | loop | 0.021 (0.030) | 0.914 (0.014) | 0.927 (0.045) |
| descent | plain cascode | 1.042 (-0.078) | not run | 1.015 (-0.160) |
| descent | loop | 0.986 (-0.047) | 0.911 (-0.034) | 0.999 (-0.066) |
| zigzag | plain cascode | 0.035 (0.037) | not run | 0.015 (-0.099) |
| zigzag | loop | 0.970 (0.084) | 0.894 (0.053) | 0.931 (0.173) |

The model's own worst six-sample class at each corner (a climb from 20 LSB, ending at 100 LSB at tt and
ss_cold and at 85 LSB at ff_hot, found over the 1558 legal classes with the parameters of the clean-clone
CI run) read on transistors the model's codes exactly, with 0.021 / 0.093 / 0.100 LSB against the
model's 0.024 / 0.101 / 0.015. At ss_cold the reset rows high in the range read one code high (121
against 120.089 in the descent, 117 against 116.086 in the climb's reset row), which is the bend of the
transfer at the top of the range. A reset row is an up conversion, so the down sink takes no part in it.

The loop brings the climb and the descent inside 1 LSB at every corner that was run, and halves the descent's drift,
but it takes most of the zigzag's margin. With the loop a down conversion of 100 LSB counts more per volt
than an up one, and the zigzag reads one code low after its down steps. With the plain cascode the
zigzag's drift at ff_hot was about as large with the other sign, where the rounding phase (about 0.34 of
a count) leaves it the larger room, so its codes were exact. In the model bench's ramp tables at ff_hot
the down step per count was 1.35 to 1.42 % below the up step with the plain cascode and is 0.55 to 0.72 %
below it with the loop, while the down source node's share at steer-on is 0.87 to 1.07 % against 0.53 to
0.58 % for the up node. With the plain cascode the kick of n4k at steer-on grew with the step and more
than made up for the short down step. With the loop n4k is held and kicks far less, and the difference of
the two shares is left. The reset after c_max bounds the error. With the loop every column above reads
within 1 LSB, but a zigzag of larger steps can be expected to read further off. The climb and the
descent are open cases of the review of the drawn core, and the up-down difference of the steer-on share
is a further term of the same kind.

**Offset of the down cascode loop.** Over the sources' 100-sample mismatch run on the schematic the worst
up/down match was 1.52 % at ss_cold and up to 1.50 % at the cold crossings, because the loop held n4k at
n2k only to within its own offset (4.04 mV rms at ss_cold). n2k sits near 0.115 V at ss_cold, at the edge
of the bottom stacks' saturation, so the down current moves by about 0.085 % per mV of offset, which gave
about 0.35 % rms of the 0.52 % spread. The 4/2 pair gave 2.9 mV rms of the offset. The 1/4 loads ran in
moderate inversion at nearly the pair's gm/Id, so their own mismatch reached the input almost whole and
gave the rest.

The loop now has two source units of tail (about 1.1 µA), a 24/2 pair a side drawn as two 12/2 units in
one row (dummy, A, B, B, A, dummy), 2/12 loads a side drawn as two 1/12 units (A, B, B, A) in a row of
their own above the cascodes, and a 14 x 26 MIM (0.73 pF). The long loads run in strong inversion and
the larger tail raises the pair's gm against theirs, so the loads' mismatch reaches the input at about
half. The capacitor grew with the pair's gm to keep the crossover near 1.2 MHz. The sources grew from
450.3 to 491.2 µm.

The attempts below are on the schematic. Offset and match come from `signoff sim
signoff/isrc_schematic.toml isrc --corner ss_cold` (samples in brackets), the phase margin from `signoff
sim signoff/isrc.toml loop --schematic`, and the INL from `signoff sim signoff/channel.toml model --corner
ff_hot --schematic`.

| Loop | Offset at ss_cold | Worst match at ss_cold | Phase margin at ff_hot | ramp_inl_lsb at ff_hot |
|---|---|---|---|---|
| 4/2 pair, 1/4 loads, one tail unit, 0.4 pF (before) | 4.04 mV (100) | 1.52 % (100) | 63.5 deg | 0.335 |
| 16/2 pair, 2/8 loads, one tail unit, 0.4 pF | 1.65 mV (30) | 1.25 % (30) | 53.4 deg | not run |
| 32/2 pair, 2/8 loads, two tail units, 0.72 pF | 1.17 mV (30) | 0.81 % (30) | 53.4 deg | 0.371 |
| 16/2 pair, two 1/8 loads a side, two tail units, 0.64 pF | 1.78 mV (100) | 1.10 % (100) | 53.5 deg | 0.332 |
| 24/2 pair, two 1/12 loads a side, two tail units, 0.73 pF (adopted) | 1.25 mV (100) | 1.03 % (100) | 50.8 deg | 0.369 |

With one tail unit, longer loads pulled the mirror pole down towards the crossover, and the phase margin
fell to between 46 and 53 degrees before the offset came below 1.2 mV. The pair's gate area loads n4k, and
the ramp pays for it at ff_hot (0.37 LSB with a 32/2 pair, 0.33 LSB with a 16/2 pair). The adopted loop
takes a pair between the two and leaves the rest of the offset to the long loads.

Figures of the sources before (the design of commit 50f82c6) and after. Schematic rows come from
`signoff sim signoff/isrc_schematic.toml isrc` over 100 samples, the cold crossings from the same run with
`--at vdd=V --at temp=-20`, the drawn block's rows from `signoff run signoff/isrc.toml` and `signoff sim
signoff/isrc.toml`, and the channel's rows from `signoff sim signoff/channel.toml BENCH` with the sources
extracted.

| Figure | Before | After |
|---|---|---|
| Worst match, schematic, tt / ss_cold / ff_hot | 1.34 / 1.52 / 1.13 % | 0.91 / 1.03 / 0.81 % |
| Worst match, schematic, ss 1.98 V / tt 1.62 V / ff 1.62 V / ff 1.98 V, all at -20 C | 1.50 / 1.50 / 1.48 / 1.46 % | 1.02 / 1.03 / 1.03 / 1.02 % |
| Skew sigma, schematic, tt / ss_cold / ff_hot | 0.45 / 0.52 / 0.39 % | 0.34 / 0.38 / 0.30 % |
| Loop offset sigma, schematic, tt / ss_cold / ff_hot | 4.15 / 4.04 / 4.24 mV | 1.27 / 1.25 / 1.30 mV |
| isrc_match, extracted, 30 samples at tt | 1.17 % | 0.87 % |
| isrc_startup, extracted, tt / ss_cold / ff_hot | 38 / 42 / 47 µs | 40.8 / 43.6 / 49.4 µs |
| isrc_phase_margin, extracted, tt / ss_cold / ff_hot | 64.2 / 65.3 / 62.8 deg | 51.5 / 52.3 / 50.0 deg |
| ramp_inl_lsb, tt / ss_cold / ff_hot | 0.204 / 0.073 / 0.353 | 0.195 / 0.072 / 0.400 |
| source_noise_mv, tt / ss_cold / ff_hot | 0.458 / 0.455 / 0.461 | 0.447 / 0.444 / 0.450 |
| column_noise_mv, tt / ss_cold / ff_hot | 0.524 / 0.510 / 0.546 | 0.515 / 0.500 / 0.537 |
| current_match, 30 samples, tt / ss_cold / ff_hot | 1.18 / 1.33 / 1.03 % | 0.87 / 0.99 / 0.76 % |

The pair's gate load on n4k costs 13 degrees of phase margin and 0.05 LSB of ramp INL at ff_hot, and the
start-up is about 2 µs slower. The larger pair and loads put less noise on n4k, and the column noise fell
by about 0.01 mV at every corner.

**Bias diode too long for its row.** A 3/16 ncas diode (now 2.5/16) no longer fits upright in the reference row, so it
lies flat in a row of its own and the sources grew 5.5 µm. In Tcl `$w5 / 2` with w5 = 3 gave 1, which left
the diode unconnected (LVS found one net more); the script now divides by 2.0.

**Gate wiring on the source nodes.** As first drawn, the switches left 0.13 to 0.155 LSB a conversion on
Cint (extracted), against 0.0025 on the schematic. Taking the extracted wire capacitors out a group at a
time showed that the gate lines coupled onto the source nodes, not onto VINT. The DUMP gate (0.375 fF onto
its source) falls while both switches are open, and that charge reaches Cint when INT closes. INT's gate
(0.241 fF) and the dummy's (0.346 fF) pushed the other way by less. DUMP is now drawn like INT, in three
fingers with the middle one tied off, each gate line leaves on the side away from its source, and the
dummy gate runs under VINT with VSS lines between. The extracted charge is 0.002 to 0.004 LSB.

**Two-finger DUMP gates.** At l = 0.2 the kit's generator contacts the two gates of a two-finger device one
at the top and one at the bottom, so their joining loop went round a source strip and took 0.104 fF from
DUMP. The three-finger drawing avoids the loop.

**Coupling over a micron.** Magic counts couplings up to 8 µm apart, so a line 1 µm from the source bar
still coupled 0.025 to 0.05 fF. Only a conductor placed between them removed it. COL and VINT also faced
each other (0.167 fF, 0.010 LSB); the rows are now ordered reset, INT, DUMP, idle, with VSS between COL and
VINT.

**Source node's share over a frame.** At steer-on the source node (24 to 39 fF) shares its charge with Cint.
The part proportional to the step goes into the LSB, but the part from the previous ramp's K - 0.5 counts of
overshoot depends on the previous direction and stays on Cint. Over a still column it cancels, and over a
run of steps in one direction it adds up. With the drawn switches the steering bench gives 0.037 LSB a
conversion at tt. The 30-row column at ff_hot still read one code low from row 12, so the logic now also
resets the integrator after c_max = 8 conversions (cells/window.spice), which bounds the sum at about 0.2 LSB
at ff_hot.

**Source nodes facing VINT.** In the channel the drawn switches read about 0.02 LSB a conversion lower than
their schematic in both directions, although their own bench (switches_charge, ideal sources) stayed at 0.002
to 0.004. Taking the extracted wire capacitors out a group at a time showed that nearly all of it came from
the source nodes' coupling onto VINT (0.566 fF from IUP, 0.560 fF from IDN). A source node sits at the column
level while its source dumps and falls to VRST when SRC_EN falls. The steering bench took VINT from before the
wake-up to after the power-down, which holds that fall but not the rise at the start of the next row, so it
counted charge that comes back a row later. The bench now takes VINT from the end of one conversion to the
end of the next, which holds both edges. VINT also leaves each INT switch upwards only, and the plate over
INT's gate joiner is tied to VSS instead of VINT, which takes the coupling to 0.292 and 0.285 fF. Most of the
rest is the switch's own strips, 0.145 fF with nothing drawn over them. The switches' own row reads 0.0026 to
0.0049 LSB after the change.

The table gives steering_charge in LSB a conversion, up and down, from `signoff sim` of the steering bench
with the sources and switches extracted and the comparator's schematic.

| Corner | Old window, earlier switches (CI) | Whole-row window, switches as drawn now |
|---|---|---|
| tt | -0.037, +0.005 | -0.014, +0.030 |
| ss_cold | worst 0.057 | +0.019, +0.082 |
| ff_hot | worst 0.067 | -0.048, -0.034 |

In the whole-row window the down conversions at ss_cold read higher than in the old one, and the cause was
not studied. The row stays open. The sources' own share is described under the regulated down cascode above.

## Comparator

**Diode loads gave no gain.** Plain lvt diode loads matched the input pair's transconductance, so the preamp
gain was about 1 and the inverters set up to 25 mV of systematic offset. A cross pair adds gain.

**Resistor bias spread.** A resistor from VDDA set 17 µA at ss_cold and 87 µA at ff_hot, so the delay missed
at ss_cold and the current at ff_hot. The bias now comes from a 1 µA reference current.

**Self-biased bias did not start.** A constant-gm bias with a capacitive kick stuck at 0.16 µA at ss_cold and
took 359 ns at tt. It was dropped.

**Current while off.** Pulling the second stage's output high while disabled opened a path backwards through
the stage into its mirror load, 55 µA. The output is now gated low by the enable instead.

**False wake-up.** An undriven second-stage output floated high while disabled, so COMP rose with CMP_EN. The
node is held low while disabled.

**Tail node left floating.** With the tail node floating while disabled, the pair's wake-up kick on VINT
depended on how long the comparator had been off, so the first conversion after power-up read half an LSB
off the later ones, and the integrator transfer bowed by 0.17 LSB over 20 to 100 counts. The tail is now held at
VSS while disabled, and the transfer's residual fell to 0.025 LSB. Holding it at VDDA instead turned the pair
fully on while disabled and drew 300 µW.

**Kick on the floating inputs.** With the pair's well on its tail, the well swung at wake-up and coupled
about 8 mV onto each input. The well is now on VDDA, the preamplifier outputs are held low while disabled so
the power-down kick matches the wake-up kick, and low-Vt devices on the inverted enable take back the rest.
The kick fell from 7.8 mV to 0.18 to 0.57 mV.

**Lag too short for K = 3.** The faster comparator (delay about 3 ns) brought the lag from the crossing to the
synchroniser's first flop to about 0.3 T at tt, so a sample just above an integer LSB read one code low. A
delay line of seven kit clock delay buffers (clkdlybuf4s50) after the comparator's buffer now centres the lag
near half a period at tt. The kit's dlygate4sd3 served at tt, but one of its hvt devices fails BSIM4's
parameter check at ss and -20 C (negative Dsub), which stops the transient.

**Second-stage offset moved with corner.** The second stage balances at VDDA minus a PMOS Vsg while a plain
inverter trips at an NMOS-set level, so the offset moved from -1.2 to +3.7 mV. A third stage of small copies
of the second-stage devices now tracks the balance point.

**Later stages resized for the drawn wire.** Shorter local tracks and later stages sized for the drawn
wire loads brought the extracted delay within 5 ns, but they raised the channel's noise estimate at ff_hot
to 0.621 mV on the schematic, over the 0.6 mV limit. The channel then kept the older comparator, whose
extracted delay was 6.05 to 8.16 ns.

**Parasitic loop from COMP to x.** In that layout COMP's track ran 1.6 µm from x's track, and the 0.42 fF
between them closes a positive loop through the third stage and the output gate. With the extracted
comparator in the noise bench the open-loop gain peaked at about 200 MHz, and the comparator's own noise at
ff_hot came to 2.33 mV. The loop had also been hiding part of the delay. Without it the redraw's extracted
delay rose from 4.0 to 6.2 ns at ss_cold, -20 C and 0.6 V. The local tracks now run COMP and y on the left
of the devices and x and mir on the right, so that neither COMP and x nor y and mir run side by side.

**Third-stage Miller capacitance on x.** With x and y on either side of the devices, 0.45 fF remained
between their tracks and added 0.7 ns through the third stage's gain. A VSS line between the two tracks,
tapped on a VSS stub of the output gate's pull-downs, takes it to ground instead.

**Delay set by the wire on x.** x carries about 6 fF of wire against 2 fF of devices, and after a 16 mV
overload it must slew about 0.5 V to the third stage's trip with the small current that a 1.6 mV step
leaves. The tail now runs at about 50 µA (NM 12.6/2 instead of 8.4/2), and the second stage at 1.3 times
the preamplifier loads (N7 and N8 1.8/0.3, P7 and P8 1/0.15), with PY and NY scaled to match. The
comparator draws 102 to 133 µA while enabled over the three corners, against 60 to 76 µA at ss_cold
before. The larger tail raises the common part of the wake-up kick at tt and 0.4 V from 0.26 to 0.48 mV
(kick bench), while the difference between VSH and VINT stays near 0.2 mV and the charge left after a
conversion stays under 1 µV. Its extracted delay is 2.65 to
4.21 ns over the 18 points (worst at ss_cold, -20 C and 0.6 V, `signoff run signoff/comparator.toml`).

The channel now simulates the comparator's extracted layout. Its own noise at 85 C is then lower than that
of the older comparator on its schematic at every corner (`signoff sim signoff/channel.toml noise --corner C`,
with the older figures from the same bench on the previous channel). Note that the new comparator's
schematic alone gives more (0.390 mV at ff_hot and a channel total of 0.602 mV), because without its wire
the later stages have more bandwidth to integrate noise over.

| corner | comparator_noise_mv, older (schematic) | comparator_noise_mv, drawn (extracted) | column_noise_mv, drawn |
|---|---|---|---|
| tt | 0.288 | 0.206 | 0.498 |
| ss_cold | 0.250 | 0.178 | 0.483 |
| ff_hot | 0.346 | 0.250 | 0.522 |

**Lag delay for the drawn comparator.** With the drawn comparator the rounding phases moved later, to
0.489 and 0.443 (up, down) at tt, 0.778 and 0.685 at ss_cold and 0.383 and 0.358 at ff_hot (model bench
in `signoff sim`), which left 0.22 of a period at ss_cold. The lag resistor is now 42/0.35 instead of
72/0.35, which gives 0.429 and 0.397 at tt, 0.679 and 0.614 at ss_cold and 0.339 and 0.323 at ff_hot, a
smallest margin of 0.32 of a period.

**Recovery from a 100 mV overload.** With the delay taken on a 100 mV step that ends 1.6 mV past the
trip, the drawn comparator missed 5 ns at ss_cold, -20 C and 0.6 V (rising 5.19 ns, falling 5.34 ns). The
delay grew with the input before the step: after it the later stages sit at the rails (x at 0 V or VDDA,
y at the other rail, d2 held near 0.42 V by the cross pair, the mirror node at 1.0 V), and the small
current that 1.6 mV leaves brings x and y back slowly. Three devices now act only in that overloaded
state, and are off near the trip (y - x is +0.37 V at ss_cold and about -0.1 V at tt and ff_hot): XR2
(regular, 0.42/0.15, gate x) moves charge from d2 onto y while COMP is high, and XR1A (lvt, gate y) lifts x
from VDDA while COMP is low, through XR1B (lvt, gate CMP_EN), which keeps the path shut while the
comparator is off. Extracted, `signoff sim signoff/comparator.toml comparator`, the worst delay is 4.95 ns
rising and 4.63 ns falling at ss_cold, -20 C and 0.6 V, and at most 4.33 ns at every other point (18
points, 3.44 to 4.95 ns). The offset keeps within 0.03 mV, the enabled current within +3.8 % at every
point (and falls by 10 to 15 µA at ss_cold, where the falling overload no longer cuts y off), and the
wake-up is up to 1.7 ns faster. The price is the ramp lag, 0.27 to 0.47 ns longer (most at ss_cold), from
the devices' and their wires' capacitance on x and y.

What did not work, all extracted or on the extracted netlist with the devices added:
- Diodes from x to the mirror node and a d1-gated path from the mirror into x (clamping x's swing):
  x clamped only to 1.39 V against the second stage's overload current; 5.29 and 5.45 ns.
- The same charge transfer taken from the preamplifier (d1 into x, gate y, with XR2): 3.54 and 3.77 ns at
  ss_cold, but x balances above d1 at tt and ff_hot, so the path held x below its balance and COMP
  never rose (delay 100 ns at ff_hot). Taking it from VDDA instead cures that.
- A y-gated switch from d1 to d2 (XQ, 0.42/0.5), which stops the cross pair holding d2 down: 4.15 and
  4.23 ns on the netlist, but drawn it brings y next to d2 and x, and the Miller coupling (0.36 fF from d2
  to y, 0.42 fF from x to y) gave 4.71 and 5.10 ns and 0.56 ns more lag. Not kept.
- The same devices in rows of their own: four rows lengthen the x and y tracks by 8.75 µm (2.3 fF on x,
  2.9 fF on y) and gave 4.66 and 5.02 ns and 0.56 ns more lag. They are drawn beside the later stages
  instead, each terminal led on metal1 to a level that no stub uses (x +1.4 fF, y +1.2 fF).
- A cross pair with a shared, degenerated source: 4.56 ns on the netlist, but the offset moved by 0.4 to
  1.0 mV. Not kept.
- Sourcing XR1A from the output gate's supply node, or giving it a shorter limiter, added 10 to 20 % of
  enabled current at ss_cold for under 0.1 ns.

The 4.6 ns aim is not met at ss_cold, -20 C and 0.6 V: the rising edge there still waits for d2 to climb
from 0.42 V past the cross pair's hold. The channel's noise at 85 C (`signoff sim signoff/channel.toml
noise`) is 0.518, 0.506 and 0.537 mV at tt, ss_cold and ff_hot (0.524, 0.510 and 0.546 before). The
kick bench at 0.2 and 0.6 V moves both inputs' wake-up kick together by +0.05 mV at tt and ss_cold
(largest 0.494 and 0.906 mV, from 0.441 and 0.861) and by -0.06 mV at ff_hot; the difference between VSH
and VINT and the charge left after a conversion (at most 0.2 µV) keep. The longer lag moves the rounding
phases (model bench in `signoff sim`) to 0.462 and 0.432 at tt (0.429 and 0.398 before), 0.724 and 0.653 at
ss_cold (0.679 and 0.614) and 0.370 and 0.354 at ff_hot (0.339 and 0.323): the smallest margin falls from
0.32 to 0.28 of a period, at ss_cold. At tt the model's saving is 3.081 (3.100 before), the conversion
energy 100.1 pJ (98.1), the uncounted charge 0.0395 LSB (0.0413), and the powered-down current at 85 C
3630 nA as before.

**Lag resistor for the overload devices.** The overload devices lengthen the ramp lag, and with the
42/0.35 lag resistor the rounding phases moved to 0.462 and 0.432 at tt, 0.724 and 0.653 at ss_cold and
0.370 and 0.354 at ff_hot, a smallest margin of 0.28 of a period. The lag resistor is now 28/0.35, which
gives 0.435 and 0.411, 0.678 and 0.621, and 0.351 and 0.339 (sequence bench, clean-clone CI run at commit
3994341), a smallest margin of 0.32 of a period as before.

**Whole columns after the loop's offset and the overload devices.** The held-out columns of "Whole columns
with the loop" ran again through the sequence bench at commit 3994341 (`signoff sim`, extracted core,
outside CI). Worst |code - ideal| in LSB, with the drift against the counter in LSB a conversion:

| Column | tt | ss_cold | ff_hot |
|---|---|---|---|
| still | 0.036 (-0.011) | 0.110 (-0.014) | 0.106 (0.001) |
| climb | 0.984 (0.030) | 0.912 (0.013) | 0.929 (0.045) |
| descent | 0.981 (-0.052) | 0.909 (-0.038) | 0.997 (-0.069) |
| zigzag | 0.963 (0.083) | 0.891 (0.051) | 0.930 (0.176) |

Every column stays within 1 LSB and the drifts are those of the earlier loop. The climb at tt now reads
its reset row at 148 LSB one code high (149 against 148.016), where it read 148 before. The same row read
149 with the 42/0.35 lag resistor, so the rounding phase does not cause it. It is the bend of the transfer
at the top of the range that reset rows show at ss_cold and ff_hot too, and it was not traced further.

The model's worst six-sample class at every corner, found over the 1558 legal classes with the parameters of
the same CI run, is the climb 20, 36, 52, 68, 84, 100. On transistors (sequence bench, same commit) it read
the model's codes at every corner, with 0.024, 0.094 and 0.070 LSB at tt, ss_cold and ff_hot against the
model's 0.030, 0.103 and 0.020.

## Benches and flow

**Comparator kick in the offset.** The first offset bench drove VINT from a source, so the comparator's
wake-up kick landed on VSH alone and the measured offset was 1.7 LSB off. VINT now floats on Cint in the
offset bench, and the kick on VINT is measured and taken out.

**Pixels left integrating.** A pixel that kept its photocurrent after its read drove its photodiode into
forward bias, and ngspice stopped with a time step too small. The bench photocurrent ends with the pixel's row.

**Photocurrent search ran away.** In the pixel bench a secant step from a saturated pixel went to a negative
photocurrent and the run used 6 GB. The search now halves the current when saturated and stops after eight
passes. The sequence bench keeps its pixel transfer above the lowest target and stops after four steps.

**Column read during the hold edge.** The column was first read at the hold instant, where the S/H switch's
charge injection moves it by 0.3 mV, so the pixel transfer and the sequence disagreed by 0.15 LSB. The column
is now read 2 ns before the hold.

**Gate delay chain for the rounding phase.** The seven clkdlybuf4s50 below centred the phase at tt only,
because their delay doubles from ff_hot to ss_cold. A poly resistor into a MIM cap replaced them. Its delay
still varies by about two over the corners (res and cap move with the process corners here), so it is sized
to balance the margins at the two extremes.

**Time step of the transients.** ngspice stepped at the 1 ns print interval through the powered-down part
of every row, and a 30-row column took 14 minutes at tt. A largest step of 10 ns moved the steering charge by
0.0003 LSB and brought the column to about 3 minutes.

**Ramp origin taken from VINT.** The first phase figures took the ramp's start from VINT's extrapolated
line, which includes the step at steer-on and moved the phase by about 0.1 T. The start is now the INT
switch's gate edge.

**Start-up file.** signoff's start-up file sets `ngbehavior=hsa`, which moves the dark level by 8 mV. Command
benches write the same setting beside their decks.

**Photocurrents set on a column of their own.** At 85 C the sequence benches stopped on their placement
check, with columns 0.11 to 0.15 LSB below their targets. The sources dump into the column from clock 0
until the hold, which the pixel transfer run, with one pixel a column and no channel, leaves out. The
sequence bench now converts once, corrects each photocurrent by the transfer slope from the channel's own
columns, and converts again.

**Ramp tables with the comparator flipping mid-ramp.** The model's first ramp runs held the column at
0.45 V, so the comparator flipped half-way and the input pair's capacitance on VINT changed there. The model
read that as 0.2 LSB of up-ramp INL that no conversion sees, because a conversion's ramp always ends at its
sample. The column now lies beyond the ramp's end, and the up INL fell to 0.05 LSB at ff_hot.

**The model's LSB.** The model first took its LSB from the sources' steps alone, and its frames read up to
3 LSB off. The source node's share at steer-on belongs to the LSB that the transistor benches measure, so
the model now measures its LSB and reset level as the sequence bench does, from ramps of 20, 60 and 100
counts with the column at each ramp's end.

**Down table short of the range at ss_cold.** The model's down ramp ran 300 counts from 0.75 V, which at
ss_cold (1.71 mV a count) ends at 0.245 V, so the table's last value stood in for 0.2 to 0.245 V and the
INL there was never measured. The ramps now run 360 counts and reach 0.145 V at ss_cold. The ss_cold INL
did not move (0.0725 LSB, `signoff sim signoff/channel.toml model --corner ss_cold`), because the down
count there is only 0.4 % short of its mid-range value at 0.2 V.

**Row start during a ramp.** The logic bench found that a row_start arriving during a ramp dropped the
steering without counting the last clock, so the counter fell one count behind the integrator until the
next reset row. That clock is now counted, as at a normal stop.

## Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges:
ff_hot_low (ff, 1.62 V, 85 C), ss_hot_low (ss, 1.62 V, 85 C), ff_cold_high (ff, 1.98 V, -20 C),
ss_passives_low (ss, 1.62 V, -20 C, res and cap low) and ff_passives_high (ff, 1.98 V, 85 C, res and cap
high). It also runs the 30-row column at ff_passives_high, where the steering bench's down conversions leave
the most charge. The table below is from `make -j3 crossings` on 2026-12-24, with the current sources, the
switches and the comparator extracted, on the design of commit d5f7ef0 with the model's 360-count ramps of
commit e2921b6. No block stopped working and every figure meets its row. The smallest margins
are the down ramp's INL at ss_hot_low (0.43 LSB), where the bottoms run hot at 1.62 V, and the loop's
phase margin at ss_passives_low (61 degrees).

Before the reset after c_max conversions, the 30-row column at ff_passives_high read one code low from row
12 (worst 1.019 LSB, drift 0.034 LSB a conversion, on the schematic blocks of an earlier crossings run).
With the bound it meets its row.

An earlier crossings run on the schematic blocks gave 0.63 mV of column noise at ff_hot_low, because the
comparator's schematic integrates its noise over more bandwidth than its drawn layout (design notes of the
comparator). The crossings now use the extracted blocks, as the channel's configuration does.

With the loop's larger pair (commit f3fb8d2) and the comparator's overload devices, the model, loop and
start-up benches ran again at the five crossings (`signoff sim crossings/crossings.toml` on the merge
fcb2a9b, extracted blocks), and the comparator at ss_hot_low and ff_hot_low. The other benches of the table
were not run again on this design.

| bench | figure | ff_cold_high | ff_hot_low | ff_passives_high | ss_hot_low | ss_passives_low |
|---|---|---|---|---|---|---|
| model | ramp_inl_lsb | 0.0904 | 0.3806 | 0.0431 | 0.4566 | 0.2555 |
| loop | phase_margin_deg | 49.81 | 53.19 | 55.46 | 52.49 | 46.84 |
| startup | settle_us | 40.54 | 50.29 | 45.22 | 51.79 | 43.15 |
| comparator, 100 mV step | delay_ns at 0.2 / 0.6 V | not run | 3.93 / 4.16 | not run | 3.90 / 4.19 | not run |

Every figure meets its row. The smallest margins are the down ramp's INL at ss_hot_low (0.46 LSB against
0.5) and the loop's phase margin at ss_passives_low (46.8 degrees against 45). The table below is the
earlier design's.

| bench | figure | ff_cold_high | ff_hot_low | ff_passives_high | ss_hot_low | ss_passives_low |
|---|---|---|---|---|---|---|
| pixel | dark_v | 0.7758 | 0.6031 | 0.8883 | 0.5168 | 0.4042 |
| pixel | pedestal_mv | -0.05156 | -0.01686 | -0.03021 | -0.02152 | -0.02571 |
| currents | match_pct | 0.02198 | 0.01852 | 0.01794 | 0.01696 | 0.02077 |
| currents | iup_bow_pct | 0.01135 | 0.008072 | 0.007097 | 0.008394 | 0.0136 |
| currents | idn_bow_pct | 0.004279 | 0.006901 | 0.006752 | 0.006922 | 0.004525 |
| comparator_0.2 | delay_ns | 2.648 | 3.176 | 3.03 | 3.738 | 3.684 |
| comparator_0.2 | lag_up_ns | 1.765 | 2.132 | 1.969 | 2.888 | 3.644 |
| comparator_0.2 | lag_down_ns | 1.778 | 2.146 | 1.964 | 2.945 | 3.829 |
| comparator_0.2 | offset_mv | -0.0917 | -1.029 | 0.5608 | -1.856 | -1.912 |
| comparator_0.6 | delay_ns | 2.768 | 3.326 | 3.148 | 3.95 | 4.149 |
| comparator_0.6 | lag_up_ns | 1.832 | 2.22 | 2.038 | 3.017 | 3.904 |
| comparator_0.6 | lag_down_ns | 1.847 | 2.236 | 2.032 | 3.079 | 4.075 |
| comparator_0.6 | offset_mv | 0.01106 | -0.8901 | 0.6641 | -1.702 | -1.668 |
| steering | uncounted_up_lsb | -0.01324 | -0.01235 | 0.00397 | -0.01338 | -0.03699 |
| steering | uncounted_down_lsb | 0.03577 | 0.04787 | 0.09686 | 0.0507 | -0.00549 |
| noise | column_noise_mv | 0.489 | 0.544 | 0.5423 | 0.5121 | 0.4632 |
| model | ramp_inl_up_lsb | 0.0568 | 0.0506 | 0.0485 | 0.0469 | 0.0701 |
| model | ramp_inl_down_lsb | 0.0976 | 0.3469 | 0.0483 | 0.4279 | 0.2689 |
| loop | phase_margin_deg | 63.25 | 65.28 | 67.15 | 64.91 | 60.8 |
| loop | crossover_mhz | 1.392 | 0.5614 | 0.5074 | 0.5726 | 1.474 |
| startup | settle_us | 39.73 | 48.11 | 42.2 | 49.4 | 41.85 |
| frame | code_error_lsb | not run | not run | 0.0155 | not run | not run |
| frame | drift_lsb_per_conversion | not run | not run | 0.00037 | not run | not run |
