* Integrator with steering drivers

.subckt integrator IUP IDN UP DN SRC_EN INT_RST VINT COL VRST VDDA VDDD VSS

* Integrating capacitor
xcint VINT VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=50 ; 1000 um2 for 2 pF

* Switch cell
xsw IUP IDN VINT COL VRST up_int up_int_b up_dump dn_int dn_int_b dn_dump idle rst rst_b VSS switches

* Enable and reset
xsrcoff SRC_EN VSS VSS VDDD VDDD idle sky130_fd_sc_hd__inv_1
xrst INT_RST VSS VSS VDDD VDDD rst sky130_fd_sc_hd__buf_1
xrstb INT_RST VSS VSS VDDD VDDD rst_b sky130_fd_sc_hd__inv_1

* Up steering
* INT closes only once both UP and its delayed copy are high, and DUMP only once both are low. The buffer delay is the break-before-make gap.
xupd UP VSS VSS VDDD VDDD up_late sky130_fd_sc_hd__buf_1
xupn UP up_late VSS VSS VDDD VDDD up_int_b sky130_fd_sc_hd__nand2_1
xupi up_int_b VSS VSS VDDD VDDD up_int sky130_fd_sc_hd__inv_1
xupx UP up_late idle VSS VSS VDDD VDDD up_dump sky130_fd_sc_hd__nor3_1

* Down steering
xdnd DN VSS VSS VDDD VDDD dn_late sky130_fd_sc_hd__buf_1
xdnn DN dn_late VSS VSS VDDD VDDD dn_int_b sky130_fd_sc_hd__nand2_1
xdni dn_int_b VSS VSS VDDD VDDD dn_int sky130_fd_sc_hd__inv_1
xdnx DN dn_late idle VSS VSS VDDD VDDD dn_dump sky130_fd_sc_hd__nor3_1

* Wire loads
Cw1 up_int VSS 2f ; wire load estimate
Cw2 up_dump VSS 2f ; wire load estimate
Cw3 dn_int VSS 2f ; wire load estimate
Cw8 up_int_b VSS 2f ; wire load estimate
Cw9 dn_int_b VSS 2f ; wire load estimate
Cw4 dn_dump VSS 2f ; wire load estimate
Cw5 idle VSS 4f ; wire load estimate
Cw6 rst VSS 2f ; wire load estimate
Cw7 rst_b VSS 2f ; wire load estimate

.ends
