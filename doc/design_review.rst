Design review
=============

The plan of the channel was reviewed before design by reviewers who had no part in it. They worked
concrete cases through the plan by hand and reported only faults they could show. A second reading of
the plan and the specification added cases S1 to S4. Each case below is fixed in the design, and the
last column names the bench, test or run that shows the fix, or the part that will bring it.

Serious cases
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - On the real ramp of one LSB a clock the comparator trips 6.7 to 9.6 ns after the crossing, so up
       and down ramps read one LSB high and low.
     - serious
     - The code is the counter state minus K = 3 in the ramp's direction. The lag through comparator,
       buffer, bridge and two-flop synchroniser must stay within K·T ± 0.35·T.
     - comparator bench (lag_up_ns, lag_down_ns beside delay_ns); sequence bench (code_error_lsb)
   * - R2
     - A legal sequence reaches 100 LSB, and the gain terms summed to more than the 1.05 LSB allowed.
     - serious
     - Budgets at 100 LSB. The LSB of the ideal codes comes from an end-to-end integrator transfer at the
       same corner with the real steering.
     - sequence bench (lsb_mv from ramps of 20, 60 and 100 counts); model bench (sequence_classes,
       sequence_error_lsb over every class of steps of 0, 1 and 16 LSB either way inside the range)
   * - R3
     - At the high MIM corner 0.55 to 0.6 V read 255.
     - serious
     - IREF = 400 nA and VRST = 0.18 V put 0.2 to 0.6 V on codes 9 to 241 at every corner.
     - sequence bench (lsb_mv at ss_cold and ff_hot); model bench (ramp_inl_up_lsb, ramp_inl_down_lsb;
       see R16)
   * - R4
     - A held mirror bias drooped at 85 C and was never charged after reset.
     - serious
     - Both diode branches stay on. The output branches stay on too (case S1). The benches start from the
       supplies' ramp.
     - sequence and standby benches (power-up in every run); standby row printed unmet
   * - R5
     - Steering off and sources off shared an edge, and the hold shared an edge with the wake-up.
     - serious
     - Steering back to the dump on the stop edge, power-down two clocks later. Hold at clock 150, clamp
       and comparator at 151. The sources leave their idle rail for the column at clock 0, so no source
       wakes on the hold's edge.
     - rtl/ramp_ctrl.sv; sequence waveforms in doc/; logic bench (every case checks the codes and the
       reset rows against the model)
   * - R6
     - Make-before-break steering joined COL to Cint on every edge.
     - serious
     - Break-before-make with a bounded gap, dump opening on the clock edge.
     - steering bench (gap_ns, uncounted_lsb)
   * - R7
     - A saturated pixel collapsed the dumped down source.
     - serious
     - A row that saturates at 0 makes the next row a reset row, so the charge that a collapsed down
       source draws from Cint never reaches a later code. The clamp that first stood here was removed
       (case R12).
     - rtl/ramp_ctrl.sv; logic bench (saturate_bottom and its reset row)
   * - R8
     - The down mirror cannot match to 0.3 % at 0.2 V in pitch-sized devices.
     - serious
     - Systematic ≤ 0.5 %, random σ ≤ 0.3 %, large devices, a channel 300 to 400 µm tall.
     - currents bench, 30 samples at every corner (match_pct)
   * - R9
     - 40 µA could not meet the comparator delay with margin.
     - serious
     - Up to 80 µA and a 4 ns design target.
     - comparator bench (delay_ns, active_ua)
   * - R10
     - A 30-row frame accumulates what the budget allowed for six conversions.
     - serious
     - The integrator is reset again once the counts since the last reset pass N_max = 512.
     - rtl/ramp_ctrl.sv; logic bench (counts_bound, conversions_bound); model bench (frame_*_error_lsb
       over six kinds of 30 x 40 frames); frame bench (see R17)
   * - R11
     - The 3T pixel does not span 0.2 to 0.6 V at every corner.
     - serious
     - The range is shown by the sources and the model. The sequence bench fails when a target lies above
       the pixel's measured dark level.
     - sequence bench (dark_v); the datasheet gives the dark level per corner

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Waking an output branch whose drain collapsed shifts about 0.38 pC on the mirror's gate line,
       which recovers over microseconds while the ramp starts 110 ns later.
     - serious
     - The output branches never switch off. The switches steer each source to an idle rail while the
       channel is down, to the column from clock 0 of each row and onto Cint during the ramp.
     - sequence bench (transfer_residual_lsb, 0.025 LSB at tt: ramps of 20, 60 and 100 counts lie on
       one line); model bench (a wake-up, then a 300-count ramp in each direction, for the INL)
   * - S2
     - A comparator flip between the sign decision and the ramp stops the ramp at once, and the code is
       2 to 3 LSB low.
     - serious
     - The ramp runs at least K counts before a flip can stop it.
     - rtl/ramp_ctrl.sv; the sequence's step of 0 LSB (row 4 reads 20 against 20.05 at tt); logic bench
       (early_flip, and early_flip_forced with a comparator that decides against VINT and flips at once)
   * - S3
     - Saturation at 255 leaves uncounted charge on Cint and never resets the integrator.
     - serious
     - The row after saturation at 255 is a reset row, as after saturation at 0.
     - rtl/ramp_ctrl.sv; grey bench (row dark_grey at ff_hot); logic bench (saturate_top)
   * - S4
     - The clamp shares the column sink with the pixel follower while sampling, so a 0.2 V pixel reads
       several LSB high.
     - serious
     - The clamp was first enabled after the hold. It still lifted the column above the held sample at
       steer-on (case R12), so it is removed.
     - frame bench (the still column holds its code over 30 rows)

Minor cases
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 54 40

   * - Case
     - Fix
     - Covered by
   * - m1
     - The integrator reset is a T-switch, and VINT's leakage budget is 2 pA.
     - switches configuration (switches_charge bench prints the leakage onto VINT, 3.3 pA at ff_hot,
       over the 2 pA budget; its effect over 80 µs of a c_max window is 0.06 LSB)
   * - m2
     - The first row after rst_n is a reset row.
     - rtl/ramp_ctrl.sv; sequence bench (first row)
   * - m3
     - The range margin of R3 keeps 0.2 to 0.6 V away from both ends.
     - sequence bench (lsb_mv); model bench (transitions over 0.2 to 0.6 V)
   * - m4
     - The datasheet gives power against step size.
     - datasheet (power against step size per corner, from the model bench's energy runs)
   * - m5
     - The comparator wakes after the hold, and Csh = Cint makes its kick common-mode.
     - rtl/ramp_ctrl.sv; model bench (saving_x, a stretch row, unmet at about 3)
   * - m6
     - The clock runs on the digital side of XSPICE, so its edges force no analog time points.
     - sequence bench run time in the closing record
   * - m7
     - The source node's share is step-proportional and enters the end-to-end LSB.
     - sequence bench (lsb_mv)

Cases of the review of the first cut
------------------------------------

The first cut on transistors was read again with its own waveforms. Cases R12 to R15 came from that
reading. The figures in the last column are from the runs named there, on the schematic with the
current sources drawn and extracted.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - Every conversion left about 0.1 LSB on Cint, so a still column read one code low from its sixth
       row and two low from its fourteenth. At steer-on VINT jumps by the source node's share of the
       difference between the column and VINT, and the clamp lifted the column 12 to 22 mV above the
       held sample. The comparator's 7.8 mV wake-up kick added a share of its own and did not cancel
       exactly at power-down.
     - serious
     - The clamp is removed. The comparator's pair has its well on VDDA, its outputs are held low while
       disabled and complementary devices take back the rest of the kick (0.18 to 0.57 mV). The down
       source's node is smaller (16 fF against 20 fF), and the switches are balanced at both edges.
       What is left per conversion alternates in sign with the ramp's direction and cancels over a
       still column's zigzag.
     - frame bench and the row frame_column (30 rows after one reset, every corner; drift per
       conversion printed); steering bench with and without the comparator (uncounted_*_lsb and
       uncounted_*_quiet_lsb); switches_charge bench of the switches alone
   * - R13
     - The rounding point rested on a chain of seven delay buffers, so the lag's phase moved from
       0.53 T at tt to 0.73 to 0.83 T at ss_cold.
     - serious
     - The chain is replaced by a poly resistor into a MIM cap, sized to balance the phase margins at
       ff_hot and ss_cold. K is SYNC_STAGES plus LAG_CLOCKS in the logic, and the sequence bench fails
       when the measured phase would need another K.
     - sequence, frame and grey benches (phase_up, phase_down, phase_margin_up, phase_margin_down at
       every corner)
   * - R14
     - The worst sample carries n_max plus the longest ramp, 752 counts, and the sources' noise over
       that window was estimated over 512 counts only.
     - serious
     - The window is n_max + longest_ramp from cells/window.spice, which also gives the logic its
       N_MAX. The source noise is split into the part that grows with each direction's counts and the
       part both currents share, which acts on the net position, and the worst legal split is taken.
       n_max stays 512. The sources' noise is mostly channel noise, so the shared part cancels only as
       far as it is slow against the time between ramps; the bench prints the bound with no
       cancellation beside the estimate.
     - noise bench (source_up_noise_mv, source_down_noise_mv, source_shared_noise_mv,
       source_bound_noise_mv, column_noise_mv at 85 C)
   * - R15
     - The sources in 10/16 units did not fit the 20 µm pitch, and Cint and Csh were 20.28 µm wide.
     - serious
     - The sources use one 4.5/16 unit in three columns with two-dimensional common centroids, 18.56 µm
       wide and 424 µm tall. Cint and Csh are two 19 x 26 µm MIM units each, 19.28 µm wide. Each drawn
       block has a width row of its own.
     - isrc configuration (isrc_width, isrc_match on the extracted layout); comparator configuration
       (comparator_width)
   * - S3
     - The dark, dark, mid-grey sequence on transistors at ff_hot was not built.
     - serious
     - Built from a case file, as every sequence now is.
     - grey bench and the row dark_grey at ff_hot
   * - R17
     - With R12's fixes a still column still gained 0.028 LSB a conversion at ff_hot, where the rounding
       margin is 0.31 LSB, and the 30-row column read one code low from its twelfth row.
     - serious
     - The logic also resets the integrator after c_max = 8 conversions (cells/window.spice). A reset
       row costs one ramp from VRST.
     - frame bench and the row frame_column at ff_hot; make crossings (the column at ff with high
       passives); logic bench (conversions_bound)

Cases of the review of the drawn core
-------------------------------------

The channel with its comparator, sources and switches drawn and extracted was run again and its
waveforms read. The cases below are those fixed in the sources. The figures in the last column come
from the runs named in the design notes and in the results of the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - Down ramps lost counts at the bottom of the range (the down step 2 % short at 0.25 V and 6 % at
       0.21 V at tt, more at ff_hot). The low-voltage cascode left saturation below about 0.26 V, the
       bottom stacks' drain followed VINT through its finite gain and their channel charge loaded VINT.
       Raising the integrator's window by 0.1 V instead fails three ways: the sources dump onto a column
       0.1 V below VINT, so every steer-on takes 0.26 to 0.55 LSB off Cint; no PMOS pair covers the
       raised window with the comparator's loads at ss_cold; and a switch in Cint's bottom plate moves the
       rounding phase.
     - serious
     - The window stays on the column's range and the headroom is solved in the sources. An amplifier
       (4/2 PMOS pair straight on n2k and n4k, 1/4 NMOS mirror, one 4.5/16 tail unit, 0.4 pF MIM) holds
       n4k at the diode's n2k and drives a low-Vt 4/0.5 cascode, so the bottoms' drain stays still while
       the cascode leaves saturation. The ncas diode (2.5/16) sets n2k near 0.115 V at ss_cold and
       0.15 V at ff_hot. The loop is a feedback amplifier, so it has a stability row of its own.
     - model bench (ramp_inl_down_lsb at every corner, the row ramp_inl); currents bench (current_match,
       30 samples); isrc configuration (isrc_match, isrc_startup from the supply ramp, and the loop
       bench's isrc_phase_margin with IDN at 0.18 to 0.6 V, on the extracted layout); noise bench
       (column_noise_mv at 85 C); make crossings (model, loop and startup at the five crossings)
   * - R23
     - The planted fault of the model, the up cascode shorted, moved the up ramp's INL by about
       0.03 LSB, because the 64 µm PMOS stack holds the up current by itself. It cannot be caught.
     - serious
     - fault_up_cascode_short stays in as a listed miss. A second fault, fault_ncas_diode_width, draws
       the ncas diode at the reference diodes' width (1.2/16) in the schematic and the layout script.
       n2k then rises to about 0.22 V at ff_hot, the cascode has no room at the bottom of the range,
       and the model's ramp INL passes its limit while the sources' match holds.
     - channel configuration ([[fault]] fault_ncas_diode_width on spec:ramp_inl, rebuilt with
       make layout); signoff/pending (fault_up_cascode_short)

Cases found after the drawn core
--------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R25
     - The sources' schematic matched to 1.52 % over 100 samples at ss_cold, from the down loop's 4 mV
       rms offset.
     - serious
     - 24/2 pair, 2/12 loads, two tail units (1.25 mV rms).
     - isrc_schematic configuration, 100 samples, seven corners
   * - R26
     - A 100 mV step ending 1.6 mV past the trip took 5.34 ns at ss_cold and 0.6 V.
     - serious
     - Three devices that conduct only in overload pull x and y back.
     - comparator bench, comparator_delay_rise and comparator_delay_fall
   * - R27
     - The code errors use each ramp direction's own offset, which the results did not say.
     - minor
     - The results state it and give both offsets.
     - sequence bench (offset_up_mv, offset_down_mv)
