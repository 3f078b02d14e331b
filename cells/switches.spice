* Steering and reset switches

.subckt switches IUP IDN VINT COL VRST UP_INT UP_INT_B UP_DUMP DN_INT DN_INT_B DN_DUMP IDLE RST RST_B VSS

* Up source steering
* INT and DUMP are two-finger low-Vt devices with the source node on the outer fingers. INT's VINT diffusion is
* the shared middle one, which halves its junction leakage onto VINT at 85 C.
xui VINT UP_INT IUP VSS sky130_fd_pr__nfet_01v8_lvt w=0.88 l=0.2 nf=2 ad=0.1276 as=0.2552 pd=1.46 ps=2.92 ; 0.88/0.2: 12 uA at 0.7 V with 0.2 V drop at ss_cold, against 2.6 uA for a 1/0.15 standard nfet
* The dummy takes back the INT switch's channel charge on VINT, which would otherwise raise VINT for
* as long as the switch is on and move every crossing, early going up and late going down.
xuid VINT UP_INT_B VINT VSS sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.2 ad=0.0638 as=0.0638 pd=0.73 ps=0.73 ; one finger of xui
* DUMP is 2 % narrower than INT. Its charge left on the source node at steer-on reaches VINT, and INT's charge
* left on the node at steer-off does not, so the two must be equal. The trim is set from the switches_charge bench
* and holds on the extracted layout, where both gates couple alike onto the source node.
* DUMP is drawn as INT is, three fingers with the middle one between the COL strips tied off, so that its gate
* wiring faces the source node as INT's does.
xud COL UP_DUMP IUP VSS sky130_fd_pr__nfet_01v8_lvt w=0.86 l=0.2 nf=2 ad=0.1247 as=0.2494 pd=1.44 ps=2.88 ; 0.86/0.2: trimmed to xui
xudc COL VSS COL VSS sky130_fd_pr__nfet_01v8_lvt w=0.43 l=0.2 ad=0.06235 as=0.06235 pd=0.72 ps=0.72 ; one finger of xud, tied off
* Both sources idle onto VRST, where their currents cancel. Every node facing VINT through an open switch then sits at 0.18 V or above, so no switch leaks at Vgs = 0.
xuz IUP IDLE VRST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* Down source steering
xdi VINT DN_INT IDN VSS sky130_fd_pr__nfet_01v8_lvt w=0.88 l=0.2 nf=2 ad=0.1276 as=0.2552 pd=1.46 ps=2.92 ; as xui
xdid VINT DN_INT_B VINT VSS sky130_fd_pr__nfet_01v8_lvt w=0.44 l=0.2 ad=0.0638 as=0.0638 pd=0.73 ps=0.73 ; one finger of xdi
xdd COL DN_DUMP IDN VSS sky130_fd_pr__nfet_01v8_lvt w=0.86 l=0.2 nf=2 ad=0.1247 as=0.2494 pd=1.44 ps=2.88 ; as xud
xddc COL VSS COL VSS sky130_fd_pr__nfet_01v8_lvt w=0.43 l=0.2 ad=0.06235 as=0.06235 pd=0.72 ps=0.72 ; as xudc
xdz IDN IDLE VRST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* Integrator reset T-switch
xr1 VINT RST rmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: least junction leakage onto VINT
xr2 rmid RST VRST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 2 pF settles in 1.5 us with margin
xr3 rmid RST_B VRST VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; shunt holds the middle at VRST while open

.ends
