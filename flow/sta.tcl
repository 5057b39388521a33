# timing of the routed sequencer at one corner, with the flow's extracted parasitics
set corner $::env(STA_CORNER)
set out $::env(STA_OUT)
set results $::env(STA_RESULTS)

read_liberty $::env(STA_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set ::sequencer_corner $corner
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

proc section {file title} {
  set channel [open $file a]
  puts $channel "section $title"
  close $channel
}

proc report_into {file script} {
  sta::redirect_file_append_begin $file
  uplevel 1 $script
  sta::redirect_file_end
}

# summary: the worst slacks and what they cover
set summary $out/summary.rpt
set channel [open $summary w]
puts $channel "corner $corner"
puts $channel "liberty $::env(STA_LIBERTY)"
puts $channel "parasitics $results/6_final.spef"
close $channel
section $summary setup
report_into $summary { report_worst_slack -max -digits 4 }
section $summary hold
report_into $summary { report_worst_slack -min -digits 4 }
section $summary constraints
report_into $summary { check_setup -verbose }

# paths
set timing $out/timing.rpt
file delete $timing
report_into $timing {
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 4
  report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
  report_clock_skew -digits 4
}

# antennas
if {$corner eq "typ"} {
  check_antennas -report_file $out/antenna.rpt
}

# delays for the d_cosim bridges, without derates
unset_timing_derate

# dec's pin to the latest candidate latch input, and on through the latch's D to Q arc and the port
# buffer to the latest candidate pin, for a candidate that rises and one that falls; dec_rise is
# the edge the constraints drew
proc latest_arrival {ends} {
  set latest {}
  foreach end $ends {
    set arrival [get_property [lindex [get_property $end points] end] arrival]
    if {$latest eq {} || $arrival > $latest} {
      set latest $arrival
    }
  }
  return $latest
}
set latch_lines {}
foreach edge {rise fall} {
  set input_latest {}
  set pin_latest {}
  foreach latch [get_cells -filter "ref_name =~ sg13g2_dlhq*" *] {
    set name [get_full_name $latch]
    set input [latest_arrival [find_timing_paths -path_delay max -from [get_clocks dec] \
                                 -${edge}_to [get_pins $name/D]]]
    if {$input eq {}} {
      continue
    }
    set input [expr {$input - $::dec_rise}]
    set through [get_property [get_timing_edges -from [get_pins $name/D] -to [get_pins $name/Q]] \
                   delay_max_$edge]
    set launched [find_timing_paths -path_delay max -from $latch -${edge}_to [get_ports {cand[*]}]]
    if {[llength $launched] != 1} {
      error "latch $name drives [llength $launched] candidate pins on a $edge"
    }
    set points [get_property [lindex $launched 0] points]
    set port [expr {[get_property [lindex $points end] arrival] - [get_property [lindex $points 0] arrival]}]
    set pin [expr {$input + $through + $port}]
    if {$input_latest eq {} || $input > $input_latest} {
      set input_latest $input
    }
    if {$pin_latest eq {} || $pin > $pin_latest} {
      set pin_latest $pin
    }
  }
  if {$input_latest eq {}} {
    error "no path from dec to a candidate latch on a $edge"
  }
  lappend latch_lines [format "latch %s input %.4f pin %.4f" $edge $input_latest $pin_latest]
}

# The candidate latch's D to Q arcs and dec's launches are cut, so that a candidate output
# reports the latch opening on clk_b's rise.
set_false_path -from [get_clocks dec]
set_disable_timing -from D -to Q [get_cells -filter "ref_name =~ sg13g2_dlhq*" *]

proc path_points {port edge} {
  set ends [find_timing_paths -path_delay max -${edge}_to $port]
  if {[llength $ends] == 0} {
    return {}
  }
  return [get_property [lindex $ends 0] points]
}

set bridges [open $out/bridges.rpt w]
puts $bridges "corner $corner"
foreach line $latch_lines {
  puts $bridges $line
}
foreach name {k1 k0 clk_s} {
  set port [get_ports $name]
  set line "input $name"
  foreach edge {rise fall} {
    set ends [find_timing_paths -path_delay max -${edge}_from $port]
    if {[llength $ends] == 0} {
      error "no $edge path from $name"
    }
    set points [get_property [lindex $ends 0] points]
    set at_port [get_property [lindex $points 0] arrival]
    set at_buffer [get_property [lindex $points 2] arrival]
    append line [format " %s %.4f" $edge [expr {$at_buffer - $at_port}]]
  }
  puts $bridges $line
}
foreach port [get_ports {track_en conv_en msb valid code[*] cand[*]}] {
  set name [get_full_name $port]
  set kind [expr {[string match cand* $name] ? "candidate" : "frame"}]
  set line "$kind $name"
  foreach edge {rise fall} {
    set points [path_points $port $edge]
    if {$points eq {}} {
      set line "constant $name"
      break
    }
    set pin [get_property [lindex $points end] pin]
    append line [format " %s %.4f slew %.4f" $edge [get_property [lindex $points end] arrival] \
      [get_property $pin slew_max_$edge]]
  }
  puts $bridges $line
}
close $bridges

# the captured outcome's copies and what each drives
if {$corner eq "typ"} {
  set copies [open $out/copies.rpt w]
  foreach cell [get_cells -filter "ref_name =~ sg13g2_dfrbp*" {k_sel*}] {
    set output [get_pins -of_objects $cell -filter "direction == output"]
    set loads {}
    foreach pin [get_pins -of_objects [get_nets -of_objects $output] -filter "direction == input"] {
      lappend loads [get_property [get_cells -of_objects $pin] ref_name]
    }
    puts $copies "[get_full_name $cell] [llength $loads] [lsort $loads]"
  }
  close $copies
}

# power at typical, with the activity of the routed netlist's reset test
# dec captures four decisions in each conversion of 12.5 ns, not one in each bit period.
if {$corner eq "typ"} {
  create_clock -name dec -period [expr {12.5 / 4}] [get_ports dec]
  set_propagated_clock [get_clocks dec]
  read_vcd -scope tb_reset/dut $::env(STA_VCD)
  section $summary power
  report_into $summary { report_power -digits 6 }
}
