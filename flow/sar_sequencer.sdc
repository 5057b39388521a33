current_design sar_sequencer

# transistor-side times (ns) of phase_gen and the comparators
# Taken from the capture bench's deck with 1 mV, 52 mV and 700 mV decisions: slow is the worse
# of ss_cold and ss_hot, fast is ff_hot. dec_early and dec_late bound dec's rise after clk_b's
# fall, line_first is the earliest outcome line after a fall, k_lead and k_hold bound k1 and k0
# around dec's rise, line_close is the latest end of an outcome line and its complement (the
# drivers' write window) after dec's rise, and dec_high is dec's shortest high time.
set transistor_side {
  slow {dec_early 1.248 dec_late 1.693 line_first 0.788 k_lead 0.489 k_hold 0.178
        line_close 0.142 dec_high 0.650}
  typ  {dec_early 0.804 dec_late 1.053 line_first 0.512 k_lead 0.311 k_hold 0.295
        line_close 0.084 dec_high 0.613}
  fast {dec_early 0.591 dec_late 0.763 line_first 0.380 k_lead 0.223 k_hold 0.498
        line_close 0.054 dec_high 0.719}
}

# corner of this session
# A session with one corner sets ::sequencer_corner first. The flow's own session holds the slow
# and fast libraries at once: it takes dec's timing from slow, where the candidates' setup binds,
# and the times around the outcome from fast, where k1 and k0 lead dec least and the hold checks
# bind (the window closes later at slow, but the paths there are twice as long).
if {[info exists ::sequencer_corner]} {
  set side [dict get $transistor_side $::sequencer_corner]
} else {
  set side [dict get $transistor_side slow]
  foreach key {k_lead k_hold line_close} {
    dict set side $key [dict get $transistor_side fast $key]
  }
}
dict with side {}

# clocks
set period 2.0833
set half [expr {$period / 2}]
create_clock -name clk_b -period $period -waveform [list 0 $half] [get_ports clk_b]

# dec is drawn at its latest rise, folded into one period where that comes after clk_b's next
# rise.
set dec_rise [expr {$half + $dec_late}]
set dec_folded [expr {$dec_rise >= $period}]
if {$dec_folded} {
  set dec_rise [expr {$dec_rise - $period}]
}
create_clock -name dec -period $period \
  -waveform [list $dec_rise [expr {$dec_rise + $dec_high}]] [get_ports dec]

# dec's rise moves by its spread from one decision to the next
set spread [expr {$dec_late - $dec_early}]
set_clock_uncertainty -setup $spread -from [get_clocks dec] -to [get_clocks dec]
set_clock_uncertainty -setup $spread -from [get_clocks clk_b] -to [get_clocks dec]
set_clock_uncertainty -hold $spread -from [get_clocks dec] -to [get_clocks clk_b]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads of the ports
set_driving_cell -lib_cell sg13g2_inv_2 -pin Y [get_ports dec]
set_driving_cell -lib_cell sg13g2_nand2_2 -pin Y [get_ports {k1 k0}]
set_input_transition 0.018 [get_ports {clk_b clk_s rst_n}]
set_load 0.025 [get_ports {cand[*]}]
set_load 0.006 [get_ports {track_en conv_en msb}]
set_load 0.010 [get_ports {code[*] valid}]

# outcome into the capture
# k1 and k0 settle k_lead before dec rises at the port and hold k_hold after it, and the edge
# that comes with them captures them. They count from a virtual copy of dec's edge, so that the
# spread between one decision and the next does not apply to them.
create_clock -name outcome -period $period -waveform [list $dec_rise [expr {$dec_rise + $dec_high}]]
set_input_delay -clock outcome -max [expr {-$k_lead}] [get_ports {k1 k0}]
set_input_delay -clock outcome -min $k_hold [get_ports {k1 k0}]
set_multicycle_path -setup 0 -from [get_clocks outcome] -to [get_clocks dec]
set_multicycle_path -hold -1 -from [get_clocks outcome] -to [get_clocks dec]

# sample clock, aligned with clk_b's rise and sampled on its fall
set_input_delay -clock clk_b -max 0.1 [get_ports clk_s]
set_input_delay -clock clk_b -min -0.1 [get_ports clk_s]

# reset
# rst_n is asynchronous: its assertion is untimed and its release must reach every register
# within one bit-clock phase.
set_input_delay -clock clk_b 0 [get_ports rst_n]
set_max_delay $half -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# frame to phase_gen and the slice pins, settled before the comparators fire
set frame [get_ports {track_en conv_en msb code[*] valid}]
set_output_delay -clock clk_b -clock_fall -max 0.1 $frame
set_output_delay -clock clk_b -clock_fall -min 0 $frame

# candidates to the drivers
# They must be valid at the next decision's earliest outcome line, and must not change before
# the write window of the decision that launched them has closed.
set_output_delay -clock clk_b -clock_fall -max [expr {-$line_first}] [get_ports {cand[*]}]
set_output_delay -clock dec -min [expr {-$line_close}] -add_delay [get_ports {cand[*]}]

# the capture registers' clear comes from clk_b's rise at a frame boundary or a reset release,
# and the next firing then comes half a period later at the earliest. With dec folded, the first
# dec edge after a clk_b rise belongs to the firing before it.
if {$dec_folded} {
  set_multicycle_path -setup 2 -from [get_clocks clk_b] -to [get_clocks dec]
  set_multicycle_path -hold 1 -from [get_clocks clk_b] -to [get_clocks dec]
}

# the code register loads at slot 5, one and a half periods after the firing of decision 4
if {!$dec_folded} {
  set code_registers [get_cells -filter "ref_name =~ sg13g2_dfrbp*" {code*}]
  set_multicycle_path -setup 2 -from [get_clocks dec] -to $code_registers
  set_multicycle_path -hold 1 -from [get_clocks dec] -to $code_registers
}
