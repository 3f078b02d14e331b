* ondeltaramp column channel

* Logic-level inputs (suffix _L) come from the conversion control on VDDD.
* COMP_OUT is the buffered comparator output on VDDD. VSH and VINT are brought out for probing.
.subckt channel COL VSH VINT COMP_OUT IREF IBIAS IBIAS_CMP VRST
+ SH_L CMP_EN_L SRC_EN_L COL_EN_L UP_L DN_L INT_RST_L VDDA VDDD VSS

* drive sample and hold
Xshbuf SH_L VSS VSS VDDD VDDD SH sky130_fd_sc_hd__buf_2
Xshinv SH_L VSS VSS VDDD VDDD SH_B sky130_fd_sc_hd__inv_2

* drive enables
Xcmpbuf CMP_EN_L VSS VSS VDDD VDDD CMP_EN sky130_fd_sc_hd__buf_1
Xcolbuf COL_EN_L VSS VSS VDDD VDDD COL_EN sky130_fd_sc_hd__buf_1

* column bias and sample and hold
Xbias COL COL_EN IBIAS VSS colbias
Xhold COL SH SH_B VSH VDDA VSS samplehold

* sources and integrator
Xsources IREF IUP IDN VDDA VSS isrc
Xintegrator IUP IDN UP_L DN_L SRC_EN_L INT_RST_L VINT COL VRST VDDA VDDD VSS integrator

* comparator, output buffer and lag delay
* A poly resistor into a MIM cap delays the flip so that the lag from the ramp's crossing to the
* synchroniser's first flop sits near half a clock period. The passives move the delay by about two
* over the corners, where the comparator's own lag moves by nearly the same ratio the same way, so the
* delay is set to balance the phase margins at ff_hot and ss_cold.
Xcomparator VSH VINT CMP_EN COMP IBIAS_CMP VDDA VSS comparator
Xcompbuf COMP VSS VSS VDDD VDDD COMP_D sky130_fd_sc_hd__buf_1
XRlag COMP_D COMP_RC VSS sky130_fd_pr__res_high_po_0p35 l=28 ; 28/0.35: about 90 kohm
XClag COMP_RC VSS sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; 3 x 3: about 20 fF with the buffer's input
Xlagbuf COMP_RC VSS VSS VDDD VDDD COMP_OUT sky130_fd_sc_hd__buf_1

* wire load estimates
Cw_sh SH VSS 10f
Cw_shb SH_B VSS 10f
Cw_cmpen CMP_EN VSS 5f
Cw_colen COL_EN VSS 5f
Cw_comp COMP VSS 3f
.ends channel
