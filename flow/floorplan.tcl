# Floorplan

source flow/common.tcl

# site before any cell, because tapcell crashes on a cell read ahead of its site
read_lef $tech_lef
read_lef $site_lef
foreach lef $cell_lefs {
    read_lef $lef
}
read_liberty $liberty
read_verilog $netlist
link_design $design

# one row height of space around the core for the supply ring
initialize_floorplan -site $site -utilization $utilization -aspect_ratio $aspect_ratio -core_space $core_space

# Metal2 over the cells' pin columns, Metal1 and Metal3 on the rows' track grid
foreach layer {Metal1 Metal2 Metal3 Metal4} {
    make_tracks $layer -x_offset $track_x -x_pitch $pitch_x -y_offset 0 -y_pitch $pitch_y
}

save_step 1_floorplan
