foreach name {STA_LIBERTY STA_NETLIST STA_SPEF STA_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        error "$name names no readable file"
    }
}

read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design stim_sequencer
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators
check_setup -verbose

puts "registers = [llength [all_registers]]"
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
