# Pins and cells

source flow/common.tcl
load_step 3_pdn

place_pins -hor_layers Metal3 -ver_layers Metal2
global_placement -density $density
detailed_placement
check_placement -verbose

save_step 4_place
