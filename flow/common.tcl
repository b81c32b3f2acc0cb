# Settings shared by the block's steps

set block_dir build/block
if {[info exists ::env(BLOCK_DIR)]} {
    set block_dir $::env(BLOCK_DIR)
}
source $block_dir/settings.tcl
source flow/config.tcl

# Open the database of an earlier step
proc load_step {name} {
    global block_dir
    read_db $block_dir/$name.odb
}

proc save_step {name} {
    global block_dir
    write_db $block_dir/$name.odb
}
