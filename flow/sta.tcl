# DDC timing at one Liberty corner
foreach name {LIBERTY ODB SDC RCX_RULES DERATE SPEF REPORT} {
  if { ![info exists ::env($name)] } {
    error "$name is not set"
  }
}

# Read the design, constraints and derates
read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early [expr { 1.0 - $::env(DERATE) }]
set_timing_derate -late [expr { 1.0 + $::env(DERATE) }]

# Extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(SPEF)
read_spef $::env(SPEF)

# Count loaded nets left without parasitics
# The tree builder's dummy loads (clkload*) drive nothing and are left out.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set text [sta::redirect_string_end]
set unannotated 0
foreach line [lrange [split $text "\n"] 1 end] {
  set pin [get_pins -quiet [string trim $line]]
  if { [llength $pin] != 1 } {
    continue
  }
  set net [get_nets -quiet -of_objects $pin]
  if { [llength $net] == 0 || $net eq "NULL" } {
    continue
  }
  set loads [concat [get_pins -quiet -of_objects $net] [get_ports -quiet -of_objects $net]]
  if { [llength $loads] > 1 } {
    puts "unannotated: [get_full_name $pin]"
    incr unannotated
  }
}

# Check the constraints
sta::redirect_string_begin
check_setup -verbose
set text [sta::redirect_string_end]
set unchecked 0
foreach line [split $text "\n"] {
  if { [string trim $line] ne "" } {
    puts "check_setup: $line"
    incr unchecked
  }
}

# Report the worst paths and the limits
sta::redirect_file_begin $::env(REPORT)
report_parasitic_annotation
report_checks -path_delay max -group_path_count 5 -digits 3
report_checks -path_delay min -group_path_count 5 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
sta::redirect_file_end

# Print the figures
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts "sta unannotated_nets $unannotated"
puts "sta check_setup_lines $unchecked"
puts "sta setup_slack_ns [format %.4f [expr { $setup * 1e9 }]]"
puts "sta hold_slack_ns [format %.4f [expr { $hold * 1e9 }]]"
puts "sta max_slew_violations [sta::max_slew_violation_count]"
puts "sta max_capacitance_violations [sta::max_capacitance_violation_count]"
puts "sta max_fanout_violations [sta::max_fanout_violation_count]"
