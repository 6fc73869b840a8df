# Tracker sign-off timing

# Load the routed tracker at one corner
read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_liberty $::env(TIMING_LIB)
read_db $::env(FINAL_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(FINAL_SPEF)
set_propagated_clock [all_clocks]

# Derate every cell and net by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report the worst paths
set corner $::env(TIMING_CORNER)
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "timing $corner setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "timing $corner hold_slack_ns [format %.4f [sta::worst_slack -min]]"

# Count signal nets with pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
    continue
  }
  if { [$net getITermCount] + [$net getBTermCount] < 2 } {
    continue
  }
  if { [$net getWire] eq "NULL" } {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "timing $corner unrouted_nets $unrouted"

# Check antennas on the final layout
check_antennas -report_file $::env(ANTENNA_REPORT)
exit
