# Routed sequencer logic at one library corner

set work $::env(FILAR_WORK)
set corner $::env(FILAR_CORNER)
set root [file normalize [file join [file dirname [info script]] ..]]
set results $work/results/ihp-sg13g2/filar_logic/base
set libraries [dict create \
  slow sg13g2_stdcell_slow_1p08V_125C.lib \
  fast sg13g2_stdcell_fast_1p32V_m40C.lib]
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/[dict get $libraries $corner]

# Load the routed block with its parasitics
read_liberty $liberty
read_verilog $results/6_final.v
link_design filar_logic
read_sdc $root/flow/filar_logic.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Collect the endpoints that some check reaches
proc checked_pins {delay} {
  set names {}
  foreach path_end [find_timing_paths -path_delay $delay -unconstrained \
      -group_path_count 100000 -endpoint_path_count 1] {
    if {![$path_end is_unconstrained]} {
      lappend names [get_full_name [$path_end pin]]
    }
  }
  return $names
}

proc first_stage_names {} {
  set names {}
  foreach cell [concat $::gray_first $::comp_first $::reset_first] {
    lappend names [get_full_name $cell]
  }
  return $names
}

proc tied {pin} {
  foreach driver [get_pins -quiet -of_objects [get_nets -quiet -of_objects [get_pins $pin]] \
      -filter "direction == output"] {
    if {[string match sg13g2_tie* [get_property [get_cells -of_objects $driver] ref_name]]} {
      return 1
    }
  }
  return 0
}

# Worst slacks
set setup_slack [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold_slack [expr {[sta::worst_slack_cmd min] * 1e9}]

# Check that only the synchronisers' first stages lose a check
# Every register input, reset pin and output must have a setup, recovery or max delay check,
# but for a tied input, which has no path. Only the first stages may lack a hold or removal
# check.
set endpoints {}
foreach pin [concat [all_registers -data_pins] [all_registers -async_pins] [all_outputs]] {
  lappend endpoints [get_full_name $pin]
}
set endpoints [lsort -unique $endpoints]
set first [first_stage_names]
set cut {}
foreach delay {max min} {
  set checked [checked_pins $delay]
  foreach pin $endpoints {
    if {[lsearch -exact $checked $pin] >= 0 || [tied $pin]} {
      continue
    }
    set cell [join [lrange [split $pin /] 0 end-1] /]
    if {$delay eq "min" && [lsearch -exact $first $cell] >= 0} {
      continue
    }
    lappend cut "$delay $pin"
  }
}

# Check the constraints as read
# check_setup returns the same value either way, so its printed warnings are what count.
sta::redirect_string_begin
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
set warnings [string trim [sta::redirect_string_end]]
set constraints [expr {$warnings eq "" ? "clean" : "warnings"}]
if {$warnings ne ""} {
  puts $warnings
}

# Write the figures and the paths
set report [open $work/timing_$corner.rpt w]
puts $report "corner $corner"
puts $report "liberty [file tail $liberty]"
puts $report "constraints $constraints"
puts $report [format "setup_slack_ns %.4f" $setup_slack]
puts $report [format "hold_slack_ns %.4f" $hold_slack]
puts $report "unchecked_endpoints [llength $cut]"
foreach item $cut {
  puts $report "unchecked $item"
}
puts $report "endpoints [llength $endpoints]"
close $report

sta::redirect_file_begin $work/timing_${corner}_paths.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -from [get_clocks fb_clk] -to $gray_first -path_delay max -digits 3
report_checks -from [get_ports {comp_out rst_n}] -path_delay max -group_path_count 5 -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
sta::redirect_file_end

puts "timing: $corner corner, setup slack [format %.4f $setup_slack] ns, hold slack [format %.4f $hold_slack] ns, [llength $cut] endpoints that lack a check, constraints $constraints"
