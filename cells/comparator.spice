* comparator
.subckt comparator VSH VINT CMP_EN COMP VDDA VSS

* bias branch, off while CMP_EN is low
* The bias current follows VDDA minus Vsg, so it spreads about 5x from ss_cold to ff_hot.
XPB pbias pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB pbias rbot VSS sky130_fd_pr__res_high_po w=0.35 l=120
XNB rbot CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU pbias CMP_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* preamplifier
* 32/0.5 tail: 4x the bias diode, under 0.2 V at its current
XT1 s1 pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 8/0.3 pair: moderate inversion, small drain load on d1 and d2
XM1 d1 VSH s1 s1 sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM2 d2 VINT s1 s1 sky130_fd_pr__pfet_01v8 w=8 l=0.3 ad=2.32 as=2.32 pd=16.58 ps=16.58
* lvt loads keep d1 and d2 low enough for a 0.2 V input
XN1 d1 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 d2 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross pair at 0.6 of the diodes: gain about 4 without hysteresis
XC1 d1 d2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.17 as=0.17 pd=1.78 ps=1.78
XC2 d2 d1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.3 ad=0.17 as=0.17 pd=1.78 ps=1.78

* second gain stage
XT4 s4 pbias VDDA VDDA sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
XM7 mir d2 s4 s4 sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM8 x d1 s4 s4 sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XN7 mir mir VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XN8 x mir VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58

* output inverter, threshold near the balance of x
XPY y x VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNY y x VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output gate, low while disabled
* x floats low when the stage is off, so COMP is gated with the enable instead of pulling x.
XPE enb CMP_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNE enb CMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPO1 nor enb VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPO2 COMP y nor VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNO1 COMP y VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58
XNO2 COMP enb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire load estimates
Cw1 pbias VSS 5f
Cw2 s1 VSS 3f
Cw3 d1 VSS 2f
Cw4 d2 VSS 2f
Cw5 s4 VSS 2f
Cw6 mir VSS 1f
Cw7 x VSS 2f
Cw8 y VSS 1f
Cw9 enb VSS 1f
Cw10 COMP VSS 2f
.ends comparator
