* Steering and reset switches

.subckt switches IUP IDN VINT COL VRST UP_INT UP_INT_B UP_DUMP DN_INT DN_INT_B DN_DUMP IDLE RST RST_B VSS

* Up source steering
* INT and DUMP are the same size, so the charge that DUMP leaves on the source node at steer-on equals what INT takes back at steer-off.
xui IUP UP_INT VINT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: passes 3 uA at 0.7 V and ss_cold, 0.42 passes less than 400 nA
* The dummy takes back the INT switch's channel charge on VINT, which would otherwise raise VINT for
* as long as the switch is on and move every crossing by a quarter LSB, early going up and late going down.
xuid VINT UP_INT_B VINT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of xui
xud IUP UP_DUMP COL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to xui
* Both sources idle onto VRST, where their currents cancel. Every node facing VINT through an open switch then sits at 0.18 V or above, so no switch leaks at Vgs = 0.
xuz IUP IDLE VRST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* Down source steering
xdi IDN DN_INT VINT VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: passes 3 uA at 0.7 V and ss_cold, 0.42 passes less than 400 nA
xdid VINT DN_INT_B VINT VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; half of xdi
xdd IDN DN_DUMP COL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matched to xdi
xdz IDN IDLE VRST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* Integrator reset T-switch
xr1 VINT RST rmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: least junction leakage onto VINT
xr2 rmid RST VRST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 2 pF settles in 1.5 us with margin
xr3 rmid RST_B VRST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; shunt holds the middle at VRST while open

* Wire loads
Cw1 IUP VSS 5f ; wire load estimate
Cw2 IDN VSS 5f ; wire load estimate
Cw3 rmid VSS 1f ; wire load estimate

.ends
