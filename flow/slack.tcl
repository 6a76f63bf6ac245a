read_liberty $env(LIBERTY)
read_verilog $env(NETLIST)
link_design thermo_decoder
read_spef $env(SPEF)
read_sdc $env(SDC)

# The derate is set again here, so that the slack never loses it with a changed SDC.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# TIMED OUTPUTS
# An output without a timed path would leave the worst slack at infinity, so each is counted.
set timed 0
foreach port [all_outputs] {
  if {[llength [find_timing_paths -to $port -path_delay min_max]] == 2} {
    incr timed
  }
}

puts "outputs = [llength [all_outputs]]"
puts "timed_outputs = $timed"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
