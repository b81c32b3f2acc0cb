# Taps and end caps

source flow/common.tcl
load_step 1_floorplan

# Rows alternate in a checkerboard, each taking a tap at twice the distance, so the
# distance is half the template's largest tap pitch.
tapcell -tapcell_master $tap_master -endcap_master $tap_master -distance $tap_distance

save_step 2_tapcell
