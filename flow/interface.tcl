# =============================================================================
# interface.tcl  setup, hold and clock-to-out at the routed logic's pins
# =============================================================================

source [file join [file dirname [info script]] routed.tcl]
set ::pin_timing 1
read_sdc $::env(LOGIC_SDC)

# Pin environment
# The SDC's external delays would hide the pins' own needs, so every input and output is timed
# with zero external delay, and the hold exception of the synchronised pins is lifted. Inputs
# are 0.15 ns ramps at the pins, and the derates, clock uncertainty and output load stay.
set sync_pins [get_ports {trim_in[*] tm_shift tm_bitstream osr[*] pd spin}]
set_input_delay 0.0 -clock clk [all_inputs -no_clocks]
set_output_delay 0.0 -clock clk [all_outputs]
unset_path_exceptions -hold -from $sync_pins
set period [get_property [get_clocks clk] period]

proc port_names {ports} {
    set names {}
    foreach port $ports {
        lappend names [get_full_name $port]
    }
    return [lsort -dictionary $names]
}

proc worst_slack {paths} {
    set worst ""
    foreach path $paths {
        set slack [get_property $path slack]
        if { $worst eq "" || $slack < $worst } {
            set worst $slack
        }
    }
    return $worst
}

proc last_arrival {paths min_max} {
    set found ""
    foreach path $paths {
        set arrival [get_property [lindex [get_property $path points] end] arrival]
        if { $found eq "" || ($min_max eq "max" && $arrival > $found) || ($min_max eq "min" && $arrival < $found) } {
            set found $arrival
        }
    }
    return $found
}

# Inputs
# Setup is the period less the setup slack, and hold the negated hold slack. rst_n's checks are
# recovery and removal.
foreach corner {slow fast} {
    foreach port [port_names [all_inputs -no_clocks]] {
        set from [get_ports $port]
        set late [worst_slack [find_timing_paths -from $from -path_delay max -scenes $corner -group_path_count 1]]
        set early [worst_slack [find_timing_paths -from $from -path_delay min -scenes $corner -group_path_count 1]]
        if { $late eq "" || $early eq "" } {
            puts "interface: no path from $port at $corner"
            exit 1
        }
        puts [format "interface: input %s setup %.4f hold %.4f at %s" $port [expr {$period - $late}] [expr {-$early}] $corner]
    }
}

# Outputs
foreach corner {slow fast} {
    foreach port [port_names [all_outputs]] {
        set to [get_ports $port]
        set slowest [last_arrival [find_timing_paths -to $to -path_delay max -scenes $corner -group_path_count 1] max]
        set fastest [last_arrival [find_timing_paths -to $to -path_delay min -scenes $corner -group_path_count 1] min]
        if { $slowest eq "" || $fastest eq "" } {
            puts "interface: no path to $port at $corner"
            exit 1
        }
        puts [format "interface: output %s min %.4f max %.4f at %s" $port $fastest $slowest $corner]
    }
}
