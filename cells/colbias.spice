Column bias

.subckt colbias COL COL_EN IBIAS VSS

* Mirror IBIAS by eight
XMDIODE IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/4: 250 nA unit finger, 8 um2 against 1/f noise
XMSINK SINK IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=8 ad=2.32 as=2.9 pd=20.6 ps=25.2 ; 8 x 2/4: 2 uA, saturated down to about 0.15 V

* Enable at the drain
XMEN COL COL_EN SINK VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: 2 mV drop at 2 uA

* The column has no clamp. A clamp that shares the sink with the pixel follower lifts the column above
* the held sample at steer-on, and the source node carries that difference onto Cint in every conversion.

Cw1 SINK VSS 2f ; wire load estimate

.ends colbias
