# SESSION
foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_verilog $::env(TIMING_NETLIST)
link_design $::env(TIMING_DESIGN)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# REPORT
# Every section below is read back by run.py, so nothing else may be printed between them.
puts "== corner"
puts "corner $::env(TIMING_CORNER)"
foreach lib [get_libs *] {
  puts "library [get_property $lib filename]"
}

puts "== parasitics"
report_parasitic_annotation -report_unannotated

# An unconnected pin has a null net, which get_full_name refuses
puts "== unconnected"
foreach pin [get_pins */*] {
  if { [get_property $pin direction] == "output"
       && [catch { get_full_name [get_nets -of_objects $pin] }] } {
    puts [get_full_name $pin]
  }
}

puts "== checks"
check_setup -verbose

puts "== clocks"
foreach clock [all_clocks] {
  puts "clock [get_name $clock] period [get_property $clock period]"
}

# The derates are written out by the timer and read back, so the report shows what it applied
puts "== derate"
write_sdc $::env(TIMING_READBACK)
set readback [open $::env(TIMING_READBACK)]
foreach line [split [read $readback] "\n"] {
  if { [string match "set_timing_derate *" $line] } {
    puts $line
  }
}
close $readback

puts "== setup"
report_checks -path_delay max -format end -group_path_count 1 -digits 4
report_worst_slack -max -digits 4

puts "== hold"
report_checks -path_delay min -format end -group_path_count 1 -digits 4
report_worst_slack -min -digits 4

puts "== end"

# PATHS
report_checks -path_delay min_max -group_path_count 5 -fields {slew cap fanout} -digits 4 \
  > $::env(TIMING_PATHS)
