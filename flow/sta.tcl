# one Liberty corner per session, so no clock latency mixes two corners
set out $::env(THRISK_REPORT)
set corner $::env(THRISK_CORNER)
set mode $::env(THRISK_MODE)

source $::env(PLATFORM_DIR)/liberty_suppressions.tcl
foreach lib $::env(THRISK_LIBS) {
    read_liberty $lib
}
read_db $::env(THRISK_ODB)

if {$mode eq "constraints"} {
    read_sdc $::env(THRISK_SDC)
} else {
    # parasitics of the routed nets
    define_process_corner -ext_model_index 0 X
    extract_parasitics -ext_model_file $::env(RCX_RULES)
    write_spef $::env(THRISK_SPEF)
    read_spef $::env(THRISK_SPEF)

    # The port budgets refer to the mean arrival of the built tree. The SDC sets loads, so the
    # parasitics are read again after it.
    set ::clock_tree_built 1
    read_sdc $::env(THRISK_SDC)
    set_propagated_clock [all_clocks]
    read_spef $::env(THRISK_SPEF)
}

set report [open $out w]
puts $report "corner $corner"
puts $report "clock clk_ser period [get_property [get_clocks clk_ser] period]"
close $report

if {$mode in {timing constraints}} {
    set derate [expr {$::env(THRISK_DERATE_PCT) / 100.0}]
    set_timing_derate -early [expr {1.0 - $derate}]
    set_timing_derate -late [expr {1.0 + $derate}]

    # The derate is reported as the timer writes it back, where only a derate of every cell and
    # net delay, clock and data alike, takes the bare -early or -late form.
    write_sdc -no_timestamp $::env(THRISK_STA_SDC)
    set written [open $::env(THRISK_STA_SDC)]
    set report [open $out a]
    puts $report "timing derate"
    foreach line [split [read $written] \n] {
        if {[string match "set_timing_derate *" $line]} {
            puts $report $line
        }
    }
    puts $report "end timing derate"
    close $report
    close $written
}

if {$mode eq "timing"} {
    check_setup -verbose > $::env(THRISK_CHECKS)
    report_worst_slack -max -digits 2 >> $out
    report_worst_slack -min -digits 2 >> $out
    report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 2 >> $out
    report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 2 >> $out

    # ser_d arrivals from the clk_ser port, which the serialiser's capture window is measured against
    set report [open $out a]
    foreach {kind delay} {latest max earliest min} {
        set ends [find_timing_paths -to [get_ports {ser_d[*]}] -path_delay $delay -group_path_count 1]
        set point [lindex [get_property [lindex $ends 0] points] end]
        puts $report "ser_d $kind [get_property $point arrival] [get_full_name [get_property $point pin]]"
    }
    close $report
    report_net -digits 3 clk_ser >> $out

    if {[info exists ::env(THRISK_NETLIST)]} {
        write_verilog $::env(THRISK_NETLIST)
    }
} elseif {$mode eq "power"} {
    read_vcd -scope $::env(THRISK_VCD_SCOPE) $::env(THRISK_VCD)
    report_activity_annotation >> $out
    report_power -digits 4 >> $out
}
