# Fill cells, then the final database

source flow/common.tcl
load_step 5_route

filler_placement $fill_masters
check_placement -verbose

# written before any parasitic step
save_step 6_final
write_def $block_dir/6_final.def
report_design_area
