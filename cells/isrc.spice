* Up and down current sources

.subckt isrc IREF IUP IDN VDDA VSS

* Reference diode and its copy
xn0 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3/8: 27x below the cascodes' W/L, so the NMOS bottoms sit near 0.13 V
xn1 pg IREF VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58 ; 3/8: weak inversion, saturated with 0.2 V on pg at ss_cold

* PMOS diode
xp1a p1a pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10/80 in five: the copies' unit, as narrower segments run 7 % stronger
xp1b p1b pg p1a VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1c p1c pg p1b VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1d p1d pg p1c VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1e p1k pg p1d VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp1k pg pg p1k VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/2: weak inversion, leaves the bottom stack saturated

* PMOS copy into the NMOS diode
xp2a p2a pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10/80 in five: Vov near 0.35 V, 800 um2 for about 0.15 % sigma
xp2b p2b pg p2a VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2c p2c pg p2b VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2d p2d pg p2c VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2e p2k pg p2d VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp2k ng pg p2k VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/2: as the diode's cascode

* Up source
xp3a p3a pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 10/80 in five: matched to the copy
xp3b p3b pg p3a VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3c p3c pg p3b VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3d p3d pg p3c VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3e p3k pg p3d VDDA sky130_fd_pr__pfet_01v8 w=10 l=16 ad=2.9 as=2.9 pd=20.58 ps=20.58
xp3k IUP pg p3k VDDA sky130_fd_pr__pfet_01v8 w=40 l=2 nf=4 ad=11.6 as=11.6 pd=80.58 ps=80.58 ; 40/2: saturated up to 0.9 V out at ss_cold

* NMOS diode, low-voltage cascode
* Keep the NMOS cascodes small. A step on IDN couples through their gate overlap into IREF and, through the 2000 um2 bottoms, into ng, and both lines settle over microseconds.
xn2k ng IREF n2k VSS sky130_fd_pr__nfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; 14/1.4: weak inversion, compromise between DIBL and coupling into IREF
xn2a n2k ng n2b VSS sky130_fd_pr__nfet_01v8 w=45 l=15 nf=5 ad=13.05 as=13.05 pd=90.58 ps=90.58 ; 45/45 in three: 2000 um2 near weak inversion for about 0.15 % sigma
xn2b n2b ng n2c VSS sky130_fd_pr__nfet_01v8 w=45 l=15 nf=5 ad=13.05 as=13.05 pd=90.58 ps=90.58
xn2c n2c ng VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=15 nf=5 ad=13.05 as=13.05 pd=90.58 ps=90.58

* Down source
xn4k IDN IREF n4k VSS sky130_fd_pr__nfet_01v8 w=14 l=1.4 ad=4.06 as=4.06 pd=28.58 ps=28.58 ; 14/1.4: saturated down to 0.2 V out at ff_hot
xn4a n4k ng n4b VSS sky130_fd_pr__nfet_01v8 w=45 l=15 nf=5 ad=13.05 as=13.05 pd=90.58 ps=90.58 ; 45/45 in three: matched to the diode
xn4b n4b ng n4c VSS sky130_fd_pr__nfet_01v8 w=45 l=15 nf=5 ad=13.05 as=13.05 pd=90.58 ps=90.58
xn4c n4c ng VSS VSS sky130_fd_pr__nfet_01v8 w=45 l=15 nf=5 ad=13.05 as=13.05 pd=90.58 ps=90.58

* Start-up kick
* The supply ramp couples start high through xcs, so xkp pulls pg down and xkn lifts ng long before
* the 400 nA reference could slew them. xkd then drains start once ng nears its operating point and
* holds it at VSS, so afterwards every kick device is off and the kick draws no current.
* The kick needs a supply ramp of a few microseconds or faster.
xcs VDDA start sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 10/10: 0.2 pF, about four times the gate load on start
xkp pg start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42/2: weak enough that pg lands near its operating point
xkn VDDA start ng VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42/1: follower, lifts ng within the ramp
xkd start ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/1: twice the diode's W/L, drains start within about 2 us

* Wire loads
Cw1 IREF VSS 20f ; wire load estimate
Cw2 pg VSS 20f ; wire load estimate
Cw3 ng VSS 20f ; wire load estimate

.ends
