# Power grid of the narrow column

# Connect the cells' supply pins
add_global_connection -net VDD -inst_pattern .* -pin_pattern {^(VPWR|VPB)$} -power
add_global_connection -net VSS -inst_pattern .* -pin_pattern {^(VGND|VNB)$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS

# The platform's grid puts its met4 straps 27 um apart, wider than the 17.5 um core. One VDD and one
# VSS strap are placed 9 um apart instead. They are 0.8 um wide, half the kit's width, because
# the via stacks under wider straps took the met2 tracks that the narrow die needs.
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met1 -width 0.48 -pitch 5.44 -offset 0 -followpins
add_pdn_stripe -grid grid -layer met4 -width 0.8 -pitch 18 -offset 3.5
add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 13.6
add_pdn_connect -grid grid -layers {met1 met4}
add_pdn_connect -grid grid -layers {met4 met5}
