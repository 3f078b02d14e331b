* comparator
.subckt comparator VSH VINT CMP_EN COMP IBIAS VDDA VSS

* reference diode, always on
XNR IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enabled bias branch
* 10.5/2: 1:5.25 of the reference, 6.1 to 6.7 uA over the corners
XNM nm IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10.5 l=2 ad=3.05 as=3.05 pd=21.58 ps=21.58
XNS pbias CMP_EN nm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4/0.35: 1:6 to the tail (a narrower diode loses the ratio to narrow-width Vt shift)
XPB pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPU pbias CMP_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* preamplifier
* 24/0.35 tail: low Vdsat, stays saturated at 0.6 V in, 1.62 V, -20 C
XT1 s1 pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=0.35 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 24/0.15 pair: minimum length for the lowest Vsg at ss and -20 C
* The pair's well sits on VDDA, not on s1. A well that swings with the tail at wake-up couples about
* 8 mV onto each floating input, three times what the channel alone gives.
XM1 d1 VSH s1 VDDA sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM2 d2 VINT s1 VDDA sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
* Take back the rest of the wake-up kick with complementary charge. These lvt devices invert as enb falls
* and draw about as much charge from each input as the pair gives it.
XKS enb VSH enb VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
XKI enb VINT enb VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
* Hold the tail node at VSS while disabled. Left floating it decays with the time since the last
* conversion, and the pair's wake-up kick on VINT, which keeps its charge, then changes from row to row.
XNS1 s1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Hold the preamplifier outputs at VSS while disabled. Left to their diodes they stop near 0.15 V and
* differ by the last decision, so the power-down kick on VINT no longer cancels the wake-up kick.
XND1 d1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND2 d2 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.3 ad=0.41 as=0.41 pd=3.38 ps=3.38
XN2 d2 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.3 ad=0.41 as=0.41 pd=3.38 ps=3.38
* cross pair at 0.36 of the diodes: more is slower out of overload
XC1 d1 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XC2 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58

* second stage
* 1.8/0.3: 1.3x copies of the preamplifier loads, so the stage needs no tail
XN7 mir d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.3 ad=0.52 as=0.52 pd=4.18 ps=4.18
XN8 x d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.3 ad=0.52 as=0.52 pd=4.18 ps=4.18
* Keep the mirror at 1/0.15 because the capacitance on x sets the delay.
* At L = 0.2 the gain and noise are better but the delay grows by 0.8 ns.
XP7 mir mir VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP8 x mir VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* x held low while disabled
XNX x enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* third stage
* PY and NY are 0.42 copies of P8 and N7, so y trips where x balances at every corner.
XPY y x VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNY y d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.76 l=0.3 ad=0.22 as=0.22 pd=2.1 ps=2.1

* output gate, low while disabled
XPE enb CMP_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNE enb CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPO1 nor enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO2 COMP y nor VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO1 COMP y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNO2 COMP enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends comparator
