* comparator
.subckt comparator VSH VINT CMP_EN COMP IBIAS VDDA VSS

* reference diode, always on
XNR IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enabled bias branch
* 12.6/2: 1:6.3 of the reference, about 7 uA
XNM nm IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=12.6 l=2 ad=3.65 as=3.65 pd=25.78 ps=25.78
XNS pbias CMP_EN nm VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3.2/0.35: 1:7.5 to the tail, about 50 uA. Much narrower diodes lose the ratio to narrow-width Vt shift.
XPB pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=3.2 l=0.35 ad=0.93 as=0.93 pd=7.18 ps=7.18
* 0.84 to share a row with PE
XPU pbias CMP_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.12 pd=2.26 ps=1.13

* preamplifier
* 24/0.35 tail in four 6 um fingers as drawn: low Vdsat, stays saturated at 0.6 V in, 1.62 V, -20 C
XT1 s1 pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
* 24/0.15 pair: minimum length for the lowest Vsg at ss and -20 C
* The pair's well sits on VDDA, not on s1. A well that swings with the tail at wake-up couples about
* 8 mV onto each floating input, three times what the channel alone gives.
XM1 d1 VSH s1 VDDA sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM2 d2 VINT s1 VDDA sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=3.48 pd=25.16 ps=25.16
* Take back the rest of the wake-up kick with complementary charge. These lvt devices invert as enb falls
* and draw about as much charge from each input as the pair gives it.
* Sized on the extracted layout: VSH takes more wire charge at wake-up than VINT.
XKS enb VSH enb VSS sky130_fd_pr__nfet_01v8_lvt w=5.6 l=0.15 nf=2 ad=0.81 as=1.62 pd=6.18 ps=12.36
XKI enb VINT enb VSS sky130_fd_pr__nfet_01v8_lvt w=4.8 l=0.15 nf=2 ad=0.7 as=1.39 pd=5.38 ps=10.76
* Hold the tail node at VSS while disabled. Left floating it decays with the time since the last
* conversion, and the pair's wake-up kick on VINT, which keeps its charge, then changes from row to row.
XNS1 s1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Hold the preamplifier outputs at VSS while disabled. Left to their diodes they stop near 0.15 V and
* differ by the last decision, so the power-down kick on VINT no longer cancels the wake-up kick.
XND1 d1 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XND2 d2 enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.3 nf=2 ad=0.2 as=0.41 pd=1.98 ps=3.96
XN2 d2 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.4 l=0.3 nf=2 ad=0.2 as=0.41 pd=1.98 ps=3.96
* cross pair at 0.36 of the diodes: more is slower out of overload
XC1 d1 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58
XC2 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.3 ad=0.15 as=0.15 pd=1.58 ps=1.58

* second stage
* 1.8/0.3: 1.3 copies of the preamplifier loads, so the stage needs no tail. The larger copy slews
* x faster, whose capacitance is mostly wire.
XN7 mir d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.3 ad=0.52 as=0.26 pd=4.18 ps=2.09
XN8 x d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.3 ad=0.52 as=0.26 pd=4.18 ps=2.09
* Keep the mirror at L = 0.15 because the capacitance on x sets the delay.
* At L = 0.2 the gain and noise are better but the delay grows by 0.8 ns.
* 1/0.15: scaled with N7 and N8, so the mirror keeps its Vsg
XP7 mir mir VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP8 x mir VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.29
* x held low while disabled
XNX x enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* third stage
* PY and NY are equal copies of P8 and N7, so y trips where x balances at every corner. The full
* copy carries as much as a second-stage branch, because y carries 3 fF of wire as drawn.
XPY y x VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.15 pd=2.58 ps=1.29
* NY is 6 % over the copy, which centres the offset between ss and ff.
XNY y d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.9 l=0.3 ad=0.55 as=0.55 pd=4.38 ps=4.38

* overload recovery
* These devices conduct only while x and y sit at the rails after a large input, and are off near the trip
* (y - x is +0.37 V at ss_cold and about -0.1 V at tt and ff_hot), so the offset keeps.
* 0.42/0.5 lvt: y lifts x from VDDA while COMP is low, through XR1B, which CMP_EN opens
XR1B rn CMP_EN VDDA VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.06 pd=1.42 ps=0.71
XR1A x y rn VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.06 pd=1.42 ps=0.71
* 0.42/0.15: x moves charge from d2 onto y while COMP is high. An lvt device leaks at ff_hot and moves the
* offset by 0.5 mV.
XR2 d2 x y VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* output gate, low while disabled
XPE enb CMP_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNE enb CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* 1.5/0.15 pull-up against the 0.42 pull-down raises the gate's trip towards VDDA minus a PMOS Vsg,
* where x balances, so the offset moves less with the supply.
XPO1 nor enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.58 ps=1.79
XPO2 COMP y nor VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.44 as=0.22 pd=3.58 ps=1.79
* 0.42: least load on y, shares COMP with NO2
XNO1 COMP y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.06 as=0.12 pd=0.71 ps=1.42
XNO2 COMP enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends comparator
