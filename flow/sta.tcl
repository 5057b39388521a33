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

proc path_points {port edge launch} {
  set ends [find_timing_paths -path_delay max -from [get_clocks $launch] -${edge}_to $port]
  if {[llength $ends] == 0} {
    return {}
  }
  return [get_property [lindex $ends 0] points]
}

set bridges [open $out/bridges.rpt w]
puts $bridges "corner $corner"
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
# frame outputs after clk_b's rise at its pin; candidates after dec's rise at its pin, dec_rise
# being the edge that the constraints drew
foreach port [get_ports {track_en conv_en msb valid code[*] cand[*]}] {
  set name [get_full_name $port]
  if {[string match cand* $name]} {
    set kind candidate
    set launch dec
    set origin $::dec_rise
  } else {
    set kind frame
    set launch clk_b
    set origin 0
  }
  set line "$kind $name"
  foreach edge {rise fall} {
    set points [path_points $port $edge $launch]
    if {$points eq {}} {
      set line "constant $name"
      break
    }
    set pin [get_property [lindex $points end] pin]
    append line [format " %s %.4f slew %.4f" $edge \
      [expr {[get_property [lindex $points end] arrival] - $origin}] \
      [get_property $pin slew_max_$edge]]
  }
  puts $bridges $line
}
# rdy after dec's rise at its pin: its one path, at the latest (the deck's delay) and the earliest
# (against the latest candidate, with the constraints' rdy_cover at this corner)
set line "ready rdy"
foreach edge {rise fall} {
  set points [path_points [get_ports rdy] $edge dec]
  if {$points eq {}} {
    error "no path from dec to rdy on a $edge"
  }
  set pin [get_property [lindex $points end] pin]
  append line [format " %s %.4f slew %.4f" $edge \
    [expr {[get_property [lindex $points end] arrival] - $::dec_rise}] \
    [get_property $pin slew_max_$edge]]
}
foreach edge {rise fall} {
  set paths [find_timing_paths -path_delay min -from [get_clocks dec] -${edge}_to [get_ports rdy]]
  if {[llength $paths] == 0} {
    error "no earliest path from dec to rdy on a $edge"
  }
  append line [format " earliest_%s %.4f" $edge \
    [expr {[get_property [lindex [get_property [lindex $paths 0] points] end] arrival] - $::dec_rise}]]
}
append line [format " cover %.4f" $::rdy_cover]
puts $bridges $line
# the earliest candidate change after dec's rise, for the capture bench's hold margin
set line "earliest"
foreach edge {rise fall} {
  set earliest {}
  foreach path [find_timing_paths -path_delay min -from [get_clocks dec] -${edge}_to [get_ports {cand[*]}] \
                  -group_path_count 1000 -endpoint_path_count 1] {
    set arrival [expr {[get_property [lindex [get_property $path points] end] arrival] - $::dec_rise}]
    if {$earliest eq {} || $arrival < $earliest} {
      set earliest $arrival
    }
  }
  if {$earliest eq {}} {
    error "no path from dec to a candidate pin on a $edge"
  }
  append line [format " %s %.4f" $edge $earliest]
}
puts $bridges $line
close $bridges

# power at typical, with the activity of the routed netlist's reset test
# dec captures four decisions in each conversion of 12.5 ns, not one in each bit period.
if {$corner eq "typ"} {
  create_clock -name dec -period [expr {12.5 / 4}] [get_ports dec]
  set_propagated_clock [get_clocks dec]
  read_vcd -scope tb_reset/dut $::env(STA_VCD)
  section $summary power
  report_into $summary { report_power -digits 6 }
}
