Sample and hold

.subckt samplehold COL SH SH_B VSH VDDA VSS

* Sample COL
XMN COL SH VSH VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 0.84/0.15: under 10 ns against 2 pF, 0.5 fF of channel
XMP COL SH_B VSH VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; 0.84/0.15: matches the nfet channel charge

* Cancel charge injection
XMDN VSH SH_B VSH VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; half of XMN
XMDP VSH SH VSH VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; half of XMP

* Hold
XCSH1 VSH VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=26 ; two 19 x 26 units: 2 pF, equal to Cint and shaped alike, 19.28 um wide with the enclosure
XCSH2 VSH VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=26

Cw1 VSH VSS 3f ; wire load estimate

.ends samplehold
