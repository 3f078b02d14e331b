* isrc with its loop, as an extracted netlist names it
.subckt isrc IREF IUP IDN VDDA VSS
X0 na n2k ntail VDDA sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X1 ntail n4k nreg VDDA sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X2 nreg n4k ntail VDDA sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X3 IDN nreg n4k VSS sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=0.5
X4 n4k n4k n4k VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=1.16 ps=8.58 w=4 l=2
C0 n4k VSS 12.5f
.ends
