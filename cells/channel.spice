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
* The delay line of kit clock delay buffers brings the lag from the ramp's crossing to the
* synchroniser's first flop to about half a clock period at tt, so that a sample on an integer LSB sits
* half-way between two codes' thresholds.
Xcomparator VSH VINT CMP_EN COMP IBIAS_CMP VDDA VSS comparator
Xcompbuf COMP VSS VSS VDDD VDDD COMP_D0 sky130_fd_sc_hd__buf_1
Xlag1 COMP_D0 VSS VSS VDDD VDDD COMP_D1 sky130_fd_sc_hd__clkdlybuf4s50_1
Xlag2 COMP_D1 VSS VSS VDDD VDDD COMP_D2 sky130_fd_sc_hd__clkdlybuf4s50_1
Xlag3 COMP_D2 VSS VSS VDDD VDDD COMP_D3 sky130_fd_sc_hd__clkdlybuf4s50_1
Xlag4 COMP_D3 VSS VSS VDDD VDDD COMP_D4 sky130_fd_sc_hd__clkdlybuf4s50_1
Xlag5 COMP_D4 VSS VSS VDDD VDDD COMP_D5 sky130_fd_sc_hd__clkdlybuf4s50_1
Xlag6 COMP_D5 VSS VSS VDDD VDDD COMP_D6 sky130_fd_sc_hd__clkdlybuf4s50_1
Xlag7 COMP_D6 VSS VSS VDDD VDDD COMP_OUT sky130_fd_sc_hd__clkdlybuf4s50_1

* wire load estimates
Cw_sh SH VSS 10f
Cw_shb SH_B VSS 10f
Cw_cmpen CMP_EN VSS 5f
Cw_colen COL_EN VSS 5f
Cw_comp COMP VSS 3f
.ends channel
