# =============================================================================
# timing.tcl  setup and hold slack of the routed logic
# =============================================================================

source [file join [file dirname [info script]] routed.tcl]
read_sdc $::env(LOGIC_SDC)

# Unclocked or unconstrained endpoints, loops and missing delays
puts "timing: check_setup begin"
check_setup -verbose
puts "timing: check_setup end"

# Worst slack of each check at each corner, over the clock and asynchronous groups
foreach corner {slow fast} {
    foreach {check delay} {setup max hold min} {
        set paths [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1]
        if { [llength $paths] == 0 } {
            puts "timing: no $check path at $corner"
            exit 1
        }
        set worst ""
        foreach path $paths {
            set slack [get_property $path slack]
            if { $worst eq "" || $slack < $worst } {
                set worst $slack
            }
        }
        puts [format "timing: %s %s slack %.4f ns over %d groups" $corner $check $worst [llength $paths]]
    }
}

report_checks -path_delay min_max -scenes slow -format full_clock_expanded
report_checks -path_delay min_max -scenes fast -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
