foreach name {LAYOUT_ODB LAYOUT_REPORTS} {
    if {![info exists ::env($name)]} {
        error "$name is not set"
    }
}

read_db $::env(LAYOUT_ODB)
set block [ord::get_db_block]

# routing rules of the technology LEF
set drc_report [file join $::env(LAYOUT_REPORTS) drc.rpt]
file delete -force $drc_report
drt::check_drc -output_file $drc_report

# antennas
set antenna_report [file join $::env(LAYOUT_REPORTS) antenna.rpt]
file delete -force $antenna_report
check_antennas -report_file $antenna_report

# signal nets with two or more terminals and no wire
set unrouted 0
set routed 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
        continue
    }
    set terminals [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
    if {$terminals < 2} {
        continue
    }
    if {[$net getWire] eq "NULL"} {
        puts "unrouted net [$net getName]"
        incr unrouted
    } else {
        incr routed
    }
}
puts "routed_nets = $routed"
puts "unrouted_nets = $unrouted"
