* Up and down current sources

.subckt isrc IREF IUP IDN VDDA VSS

* Reference diode and its copy
xn0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3/8: 27x below the cascode's W/L, so the bottoms sit near 0.13 V
xn1 pg IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3/8: weak inversion, saturated at 0.2 V drain (ss_cold)

* PMOS diode
* Each PMOS cascode sits in its own well tied to its source. The lower threshold keeps the bottom saturated without a separate cascode bias.
xp1a p1a pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/32: same W/L as the copies, its mismatch is common to both currents
xp1b p1k pg p1a VDDA sky130_fd_pr__pfet_01v8 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp1k pg pg p1k p1k sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/2: weak inversion, Vsg about 0.9 V

* PMOS copy into the NMOS diode
xp2a p2a pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10/80 in five: Vov near 0.35 V, 800 um2 for 0.14 % sigma
xp2b p2b pg p2a VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2c p2c pg p2b VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2d p2d pg p2c VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2e p2k pg p2d VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2k ng pg p2k p2k sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/2: as the diode's cascode

* Up source
xp3a p3a pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10/80 in five: matched to the copy
xp3b p3b pg p3a VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3c p3c pg p3b VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3d p3d pg p3c VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3e p3k pg p3d VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3k IUP pg p3k p3k sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/2: saturated up to 0.9 V out at ss_cold

* NMOS diode, low-voltage cascode
xn2k ng IREF n2k VSS sky130_fd_pr__nfet_01v8 w=60 l=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; 60/6: weak inversion, long for low DIBL
xn2a n2k ng n2b VSS sky130_fd_pr__nfet_01v8 w=45 l=15 nf=5 ad=13.05 as=13.05 pd=90.58 ps=90.58 ; 45/45 in three: 2000 um2 in moderate inversion for 0.14 % sigma
xn2b n2b ng n2c VSS sky130_fd_pr__nfet_01v8 w=45 l=15 nf=5 ad=13.05 as=13.05 pd=90.58 ps=90.58
xn2c n2c ng VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=15 nf=5 ad=13.05 as=13.05 pd=90.58 ps=90.58

* Down source
xn4k IDN IREF n4k VSS sky130_fd_pr__nfet_01v8 w=60 l=6 nf=6 ad=17.4 as=17.4 pd=120.58 ps=120.58 ; 60/6: saturated down to 0.2 V out at ff_hot
xn4a n4k ng n4b VSS sky130_fd_pr__nfet_01v8 w=45 l=15 nf=5 ad=13.05 as=13.05 pd=90.58 ps=90.58 ; 45/45 in three: matched to the diode
xn4b n4b ng n4c VSS sky130_fd_pr__nfet_01v8 w=45 l=15 nf=5 ad=13.05 as=13.05 pd=90.58 ps=90.58
xn4c n4c ng VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=15 nf=5 ad=13.05 as=13.05 pd=90.58 ps=90.58

* Wire loads
Cw1 IREF VSS 20f ; wire load estimate
Cw2 pg VSS 20f ; wire load estimate
Cw3 ng VSS 20f ; wire load estimate

.ends
