3T pixel

.subckt pixel3t VDDPIX PD RST RS COL VSS

* Reset the photodiode
XMRST VDDPIX RST PD VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; 0.42/0.5: lowest Vt of the narrow devices, 70 mV more reset level than l=0.15

* Follow PD
XMSF VDDPIX PD SOURCE VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 4/1: wide enough to escape the narrow-width Vt rise, 0.4 V dark level at ss_cold

* Select the row
XMRS SOURCE RS COL VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 1/0.15: 2 mV drop at 2 uA

Cw1 PD VSS 0.5f ; wire load estimate
Cw2 SOURCE VSS 0.3f ; wire load estimate

.ends pixel3t
