current_design sar_sequencer

# transistor-side times (ns) of phase_gen and the comparators
# Taken from the capture bench's deck with 1 mV, 52 mV and 700 mV decisions and a late one: slow is
# the worse of ss_cold and ss_hot, fast is ff_hot. dec_early and dec_late bound dec's rise after
# clk_b's fall, line_first is the earliest outcome line after a fall, k_lead and k_hold bound k1
# and k0 around dec's rise, line_close is the latest end of an outcome line and its complement
# (the drivers' write window) after dec's rise, and dec_high is dec's shortest high time. With
# rdy held back so that the captures wait for it: rdy_cover is the window's end after rdy at its
# pin less the time the S2 driver's storage takes to follow its candidate, and rdy_by the latest
# rdy after the next firing that leaves the waiting decision's strobes down 0.1 ns before the
# firing after it.
set transistor_side {
  slow {dec_early 1.215 dec_late 1.642 line_first 0.785 k_lead 0.411 k_hold 0.238
        line_close 0.437 dec_high 0.508 rdy_cover 0.729 rdy_by 1.230}
  typ  {dec_early 0.781 dec_late 1.007 line_first 0.511 k_lead 0.262 k_hold 0.269
        line_close 0.316 dec_high 0.449 rdy_cover 0.436 rdy_by 1.512}
  fast {dec_early 0.573 dec_late 0.727 line_first 0.377 k_lead 0.167 k_hold 0.491
        line_close 0.220 dec_high 0.620 rdy_cover 0.308 rdy_by 1.351}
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
set_load 0.025 [get_ports rdy]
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

# candidates and rdy to the drivers and phase_gen
# The candidates should be at the drivers when the next decision's earliest outcome line rises,
# so that its moves have the whole bit cycle to settle. One that comes later delays its move but
# does not make a wrong one: a driver follows its candidates while its window is open, and
# phase_gen ends the window only after dec, which waits until rdy has followed the previous
# capture, and then keeps it open rdy_cover longer than a driver needs to follow a candidate. So
# every candidate must end its ramp before rdy plus rdy_cover (flow/bridge_delays.py checks it at
# each corner from the reports), rdy must come early enough for the waiting decision's
# comparators to reset before the firing after it (rdy_by), and no candidate may change before
# the window of the decision that launched it has closed.
set_output_delay -clock clk_b -clock_fall -max [expr {-$line_first}] [get_ports {cand[*]}]
set_output_delay -clock clk_b -clock_fall -max [expr {-$rdy_by}] [get_ports rdy]
set_output_delay -clock dec -min 0 -add_delay [get_ports rdy]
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
