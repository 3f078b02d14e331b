* Up and down current sources

.subckt isrc IREF IUP IDN VDDA VSS

* Reference diode and the PMOS diode's sink
xn0a IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 1.2/18 in three: strong inversion, quieter than a weak diode
xn0b IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn0c IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98
xn1a pg IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; two thirds of IREF into the PMOS diode
xn1b pg IREF VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=18 ad=0.348 as=0.348 pd=2.98 ps=2.98

* PMOS diode
xp1a1 p1a1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; 9/64: two thirds of the copies' W/L for two thirds of their current
xp1a2 p1a2 pg p1a1 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp1a3 p1a3 pg p1a2 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp1a4 p1k pg p1a3 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp1b1 p1b1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp1b2 p1b2 pg p1b1 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp1b3 p1b3 pg p1b2 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp1b4 p1k pg p1b3 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp1k pg pg p1k VDDA sky130_fd_pr__pfet_01v8 w=18 l=1 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 ; 18/1: weak inversion, leaves the bottom stack saturated

* PMOS copy into the NMOS diode
xp2a1 p2a1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; 13.5/64 in twelve 4.5/16 units: 864 um2 for the up/down match
xp2a2 p2a2 pg p2a1 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2a3 p2a3 pg p2a2 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2a4 p2k pg p2a3 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2b1 p2b1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2b2 p2b2 pg p2b1 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2b3 p2b3 pg p2b2 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2b4 p2k pg p2b3 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2c1 p2c1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2c2 p2c2 pg p2c1 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2c3 p2c3 pg p2c2 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2c4 p2k pg p2c3 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp2k ng pg p2k VDDA sky130_fd_pr__pfet_01v8 w=18 l=1 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 ; 18/1: as the diode's cascode

* Up source
xp3a1 p3a1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; matched to the copy
xp3a2 p3a2 pg p3a1 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3a3 p3a3 pg p3a2 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3a4 p3k pg p3a3 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3b1 p3b1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3b2 p3b2 pg p3b1 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3b3 p3b3 pg p3b2 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3b4 p3k pg p3b3 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3c1 p3c1 pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3c2 p3c2 pg p3c1 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3c3 p3c3 pg p3c2 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3c4 p3k pg p3c3 VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xp3k IUP pg p3k VDDA sky130_fd_pr__pfet_01v8 w=18 l=1 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16 ; 18/1 in two fingers: one shared drain on IUP

* NMOS cascode bias
xp4 ncas pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.2 l=10 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 1.2/10: about 320 nA, and clear of the w = 1 bin, whose Pclm goes negative at ss and -20 C
xn5 ncas ncas VSS VSS sky130_fd_pr__nfet_01v8 w=2.5 l=16 ad=0.725 as=0.725 pd=5.58 ps=5.58 ; 2.5/16: n2k near 0.115 V at ss_cold, for the bottoms' saturation, and 0.15 V at ff_hot, for the cascode's room at 0.2 V

* NMOS diode, low-voltage cascode
xn2k ng ncas n2k VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; 10/1 in two fingers: puts n2k about 0.5 V below ncas
xn2a1 n2k ng n2a1 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; 18/48 in twelve 4.5/16 units: moderate inversion, at the edge of saturation near 0.12 V
xn2a2 n2a1 ng n2a2 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2a3 n2a2 ng VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2b1 n2k ng n2b1 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2b2 n2b1 ng n2b2 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2b3 n2b2 ng VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2c1 n2k ng n2c1 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2c2 n2c1 ng n2c2 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2c3 n2c2 ng VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2d1 n2k ng n2d1 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2d2 n2d1 ng n2d2 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn2d3 n2d2 ng VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58

* Down source
xn4k IDN nreg n4k VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/0.5: weak inversion, and little channel charge on IDN once it enters triode near 0.2 V

* Down cascode loop
* The amplifier holds n4k at the diode's n2k, so the bottoms keep their current and their drain charge
* still while the cascode leaves saturation at the bottom of the range.
xat0 ntail pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; two source units: about 1.1 uA of tail, so the pair's gm outweighs the loads'
xat1 ntail pg VDDA VDDA sky130_fd_pr__pfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xaa0 na n2k ntail VDDA sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 24/2 a side in two 12/2 units: PMOS for inputs at 0.1 to 0.15 V, about 1.2 mV rms of offset, and a gate load on n4k that the ramp allows
xaa1 na n2k ntail VDDA sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xab0 nreg n4k ntail VDDA sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xab1 nreg n4k ntail VDDA sky130_fd_pr__pfet_01v8 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
xla0 na na VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2/12 a side in two 1/12 units, ABBA: strong inversion, so the loads' mismatch reaches the input at about half
xla1 na na VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb0 nreg na VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlb1 nreg na VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcc nreg VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=26 ; 0.73 pF: crossover near 1.2 MHz with 50 degrees or more, below the n4k pole
xn4a1 n4k ng n4a1 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; matched to the diode
xn4a2 n4a1 ng n4a2 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4a3 n4a2 ng VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4b1 n4k ng n4b1 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4b2 n4b1 ng n4b2 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4b3 n4b2 ng VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4c1 n4k ng n4c1 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4c2 n4c1 ng n4c2 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4c3 n4c2 ng VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4d1 n4k ng n4d1 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4d2 n4d1 ng n4d2 VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58
xn4d3 n4d2 ng VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=16 ad=1.305 as=1.305 pd=9.58 ps=9.58

* Start-up kick
* The supply ramp couples start high through xcs, so xkp pulls pg down and xkn lifts ng long before
* the reference could slew them. xkd then drains start once ng nears its operating point and
* holds it at VSS, so afterwards every kick device is off and the kick draws no current.
* The kick needs a supply ramp of a few microseconds or faster.
xcs VDDA start sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 10/10: 0.2 pF, about four times the gate load on start
xkp pg start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42/2: weak enough that pg lands near its operating point
xkn VDDA start ng VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42/1: follower, lifts ng within the ramp
xkd start ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 2/1: drains start within about 2 us

.ends
