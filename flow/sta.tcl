# worst setup and hold slack of the routed plavon_ready at one corner
foreach name {PLAVON_LIBS PLAVON_ODB PLAVON_SPEF PLAVON_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}

foreach lib $::env(PLAVON_LIBS) {
    read_liberty $lib
}
read_db $::env(PLAVON_ODB)
read_spef $::env(PLAVON_SPEF)
read_sdc $::env(PLAVON_SDC)
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay min -format full_clock_expanded -digits 4
report_checks -path_delay max -format full_clock_expanded -digits 4

puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
