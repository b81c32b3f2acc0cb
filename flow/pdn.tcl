# Power grid

source flow/common.tcl
load_step 2_tapcell

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name Core -power VDD -ground VSS

# Metal1 rails over the cells' own, joined by a Metal2 and Metal3 ring that carries the pins
define_pdn_grid -name rows -voltage_domains Core -pins {Metal2 Metal3}
add_pdn_ring -grid rows -layers {Metal2 Metal3} -widths $ring_width -spacings $ring_spacing -core_offsets $ring_offset
add_pdn_stripe -grid rows -layer Metal1 -width $rail_width -followpins -extend_to_core_ring
add_pdn_connect -grid rows -layers {Metal1 Metal2}
add_pdn_connect -grid rows -layers {Metal2 Metal3}
pdngen

save_step 3_pdn
