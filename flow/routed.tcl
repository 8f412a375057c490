# =============================================================================
# routed.tcl  the routed logic at both Liberty corners
# =============================================================================

set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib

read_db $::env(LOGIC_ODB)
read_spef $::env(LOGIC_SPEF)
set ::clock_tree_built 1
