Column bias and clamp

.subckt colbias COL COL_EN CLAMP_EN IBIAS VCLAMP VDDA VSS

* Mirror IBIAS by eight
XMDIODE IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/4: 250 nA unit finger, 8 um2 against 1/f noise
XMSINK SINK IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=20.6 ps=25.2 ; 8 x 2/4: 2 uA, saturated down to about 0.15 V

* Enable at the drain
XMEN COL COL_EN SINK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: 2 mV drop at 2 uA

* Invert CLAMP_EN
XMINVP CLAMP_B CLAMP_EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XMINVN CLAMP_B CLAMP_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Select the clamp gate
XMPASSN VCLAMP CLAMP_EN GATE VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMPASSP VCLAMP CLAMP_B GATE VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMGATEOFF GATE CLAMP_B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Clamp COL
XMCLAMP VDDA GATE COL VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/1: weak inversion at 2 uA, same size as the VCLAMP replica
* CLAMP_EN must stay low while SH is closed. A conducting clamp shares the sink with the
* pixel follower like a differential pair and lifts a 0.2 V pixel by about 30 mV.

Cw1 SINK VSS 2f ; wire load estimate
Cw2 GATE VSS 1f ; wire load estimate
Cw3 CLAMP_B VSS 0.5f ; wire load estimate

.ends colbias
