# wento_trim: worst setup and hold slack of the routed block at one corner (OpenSTA in openroad -exit)
# Environment: WENTO_LIB (the corner's Liberty), WENTO_ODB, WENTO_SPEF (the flow's 6_final views), WENTO_SDC.

# One corner
# Only this corner's Liberty is loaded, so every latency and delay is of this corner alone.
foreach name {WENTO_LIB WENTO_ODB WENTO_SPEF WENTO_SDC} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts "wento_sta error: $name unset or unreadable"
    exit 1
  }
}
read_liberty $::env(WENTO_LIB)
read_db $::env(WENTO_ODB)

# Constraints and parasitics
# The committed SDC (clocks, port delays, the 5 % derate), then the flow's extraction of the routed nets.
read_sdc $::env(WENTO_SDC)
read_spef $::env(WENTO_SPEF)
set_propagated_clock [all_clocks]

# Report
# Nets without loads (dummy clock loads, unused adder outputs) show here unannotated.
report_parasitic_annotation -report_unannotated
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
check_setup -verbose
