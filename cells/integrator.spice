* Integrator with steering drivers

.subckt integrator IUP IDN UP DN SRC_EN INT_RST VINT COL VRST VDDA VDDD VSS

* Integrating capacitor
* Two 19 um units keep the MIM enclosure inside the 20 um pitch and each unit within the generator's 30 um.
xcint1 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=26 ; 2 x 494 um2: 2.00 pF at tt
xcint2 VINT VSS sky130_fd_pr__cap_mim_m3_1 w=19 l=26 ; second unit

* Switch cell
xsw IUP IDN VINT COL VRST up_int up_int_b up_dump dn_int dn_int_b dn_dump idle rst rst_b VSS switches

* Enable and reset
xsrcoff SRC_EN VSS VSS VDDD VDDD idle sky130_fd_sc_hd__inv_1
xrst INT_RST VSS VSS VDDD VDDD rst sky130_fd_sc_hd__buf_1
xrstb INT_RST VSS VSS VDDD VDDD rst_b sky130_fd_sc_hd__inv_1

* Up steering
* INT closes only once both UP and its delayed copy are high, so the buffer delay is the steer-on gap.
* DUMP closes three stages after UP falls and INT opens two stages after, which is the steer-off gap.
* The charge window runs from DUMP opening to INT opening, so both open through paths of equal delay
* (three stages against two, within about 10 ps at every corner). Each 10 ps is 0.001 LSB a conversion.
xupd UP VSS VSS VDDD VDDD up_late sky130_fd_sc_hd__buf_1
xupn UP up_late VSS VSS VDDD VDDD up_int_b sky130_fd_sc_hd__nand2_1
xupi up_int_b VSS VSS VDDD VDDD up_int sky130_fd_sc_hd__inv_1
xupx idle UP VSS VSS VDDD VDDD up_hold sky130_fd_sc_hd__nor2_1
xupy up_hold VSS VSS VDDD VDDD up_hold_b sky130_fd_sc_hd__inv_1
xupz up_hold_b VSS VSS VDDD VDDD up_dump sky130_fd_sc_hd__inv_1

* Down steering
xdnd DN VSS VSS VDDD VDDD dn_late sky130_fd_sc_hd__buf_1
xdnn DN dn_late VSS VSS VDDD VDDD dn_int_b sky130_fd_sc_hd__nand2_1
xdni dn_int_b VSS VSS VDDD VDDD dn_int sky130_fd_sc_hd__inv_1
xdnx idle DN VSS VSS VDDD VDDD dn_hold sky130_fd_sc_hd__nor2_1
xdny dn_hold VSS VSS VDDD VDDD dn_hold_b sky130_fd_sc_hd__inv_1
xdnz dn_hold_b VSS VSS VDDD VDDD dn_dump sky130_fd_sc_hd__inv_1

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
Cw10 up_hold VSS 1f ; wire load estimate
Cw11 up_hold_b VSS 1f ; wire load estimate
Cw12 dn_hold VSS 1f ; wire load estimate
Cw13 dn_hold_b VSS 1f ; wire load estimate

.ends
