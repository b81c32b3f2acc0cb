# Global and detailed routing

source flow/common.tcl
load_step 4_place

set_routing_layers -signal Metal1-Metal4
global_route
detailed_route -or_seed $seed -droute_end_iter $route_iterations -output_drc $block_dir/route_drc.rpt -verbose 1

save_step 5_route
