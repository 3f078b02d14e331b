* Up and down current sources

.subckt isrc IREF IUP IDN VDDA VSS

* Reference diode and the PMOS diode's sink
xn0a IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 1.2/18 in three: strong inversion, quieter than a weak diode
xn0b IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn0c IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn1a pg IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; two thirds of IREF into the PMOS diode
xn1b pg IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98

* PMOS diode
xp1a p11 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; 9/64: two thirds of the copies' W/L for two thirds of their current
xp1b p11 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp1c p12 pg p11 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp1d p12 pg p11 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp1e p13 pg p12 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp1f p13 pg p12 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp1g p1k pg p13 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp1h p1k pg p13 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp1k pg pg p1k VDDA sky130_fd_pr__pfet_01v8 w=18 l=1 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; 18/1: weak inversion, leaves the bottom stack saturated

* PMOS copy into the NMOS diode
xp2a p21 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; 13.5/64 in twelve 4.5/16 units: 864 um2 for the up/down match
xp2b p21 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2c p21 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2d p22 pg p21 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2e p22 pg p21 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2f p22 pg p21 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2g p23 pg p22 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2h p23 pg p22 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2i p23 pg p22 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2j p2k pg p23 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2l p2k pg p23 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2m p2k pg p23 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2k ng pg p2k VDDA sky130_fd_pr__pfet_01v8 w=18 l=1 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; 18/1: as the diode's cascode

* Up source
xp3a p31 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; matched to the copy
xp3b p31 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3c p31 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3d p32 pg p31 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3e p32 pg p31 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3f p32 pg p31 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3g p33 pg p32 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3h p33 pg p32 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3i p33 pg p32 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3j p3k pg p33 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3l p3k pg p33 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3m p3k pg p33 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3k IUP pg p3k VDDA sky130_fd_pr__pfet_01v8 w=18 l=1 nf=4 ad=2.61 as=3.915 pd=19.16 ps=28.74 ; 18/1 in four fingers: small drain on IUP

* NMOS cascode bias
xp4 ncas pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/20: about 270 nA
xn5 ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/16: puts the NMOS bottoms near 0.15 V

* NMOS diode, low-voltage cascode
xn2k ng ncas n2k VSS sky130_fd_pr__nfet_01v8 w=14 l=1.4 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; 14/1.4 in two fingers: as the output cascode
xn2a n2k ng n21 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; 18/48 in twelve 4.5/16 units: moderate inversion, saturated at 0.15 V
xn2b n2k ng n21 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2c n2k ng n21 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2d n2k ng n21 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2e n21 ng n22 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2f n21 ng n22 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2g n21 ng n22 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2h n21 ng n22 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2i n22 ng VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2j n22 ng VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2l n22 ng VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2m n22 ng VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58

* Down source
xn4k IDN ncas n4k VSS sky130_fd_pr__nfet_01v8 w=14 l=1.4 nf=2 ad=2.03 as=4.06 pd=14.58 ps=29.16 ; 14/1.4 in two fingers: shared drain, small IDN node
xn4a n4k ng n41 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; matched to the diode
xn4b n4k ng n41 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4c n4k ng n41 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4d n4k ng n41 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4e n41 ng n42 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4f n41 ng n42 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4g n41 ng n42 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4h n41 ng n42 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4i n42 ng VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4j n42 ng VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4l n42 ng VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4m n42 ng VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58

* Start-up kick
* The supply ramp couples start high through xcs, so xkp pulls pg down and xkn lifts ng long before
* the reference could slew them. xkd then drains start once ng nears its operating point and
* holds it at VSS, so afterwards every kick device is off and the kick draws no current.
* The kick needs a supply ramp of a few microseconds or faster.
xcs VDDA start sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 10/10: 0.2 pF, about four times the gate load on start
xkp pg start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42/2: weak enough that pg lands near its operating point
xkn VDDA start ng VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42/1: follower, lifts ng within the ramp
xkd start ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/1: drains start within about 2 us

* Wire loads
Cw1 IREF VSS 20f ; wire load estimate
Cw2 pg VSS 20f ; wire load estimate
Cw3 ng VSS 20f ; wire load estimate

.ends
