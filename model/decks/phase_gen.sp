phase_gen parameters: outcome decode delay and the trk edges that bound tracking
* track_en comes through the sequencer's own bridge and flip-flop models, which model/params.py
* copies from rtl/sar_seq.sp. The bootstrap holds through a whole frame, because its boost
* capacitor, charged from the operating point, needs the slice's hold time to reach its level.
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

.param tbit=2.08333n tsample=0.3n tdecide=0.40n tlag=20p tedge=40p
.param tfire={tsample+tbit/2} tslot={tsample+4*tbit}

* smooth edges in time: no breakpoints, so no bursts of tiny time steps
.func rise(a) {time < a ? 0 : (time > a+tedge ? 1 : 0.5-0.5*cos(3.14159265*(time-a)/tedge))}
.func pulse(a,b) {rise(a)-rise(b)}

Vclk vdda_clk 0 {vdd}
Vlo lo 0 0

* clocks and frame through 50 ohm; clk_b starts high, so that the comparator clocks start in reset
* and the msb latch is open, and stays high after the firing
Bclks clks_s 0 V={vdd}*pulse(tsample-tedge/2,tsample+6.25n-tedge/2)
Rclks clks_s clk_s {rsrc}
Bclkb clkb_s 0 V={vdd}*(1-pulse(tfire-tedge/2,tsample+tbit-tedge/2))
Rclkb clkb_s clk_b {rsrc}
Vcven conv_en_s 0 {vdd}
Rcven conv_en_s conv_en 100

* track_en from the sequencer's bridges
* The bridge reads its input only at time points, so the edge that it times is a PWL with a
* breakpoint at its threshold: a smooth edge let it act up to one 100 ps step late.
Vseq seq_s 0 PWL(0 {vdd} {tsample+tbit-15p} {vdd} {tsample+tbit} {vdd/2} {tsample+tbit+15p} 0
+ {tslot-15p} 0 {tslot} {vdd/2} {tslot+15p} {vdd})
Rseq seq_s seq {rsrc}
Aseqin [ %vd(seq 0) ] [ d_seq ] seq_in
Acosim d_seq d_seqc seq_cosim_delay
.model seq_cosim_delay d_buffer(rise_delay=50p fall_delay=50p input_load=0)
Aseqff d_seqc d_track seq_ff
Aseqout [ d_track ] [ %vd(track_en 0) ] seq_out_ff
$SEQUENCER_MODELS

* comparator strobes through 100 ohm: cmpM, then cmpA (the decisive one); both reset after clk_b rises
Bdpm dpm_s 0 V={vdd}*pulse(tfire+tdecide-tedge/2,tsample+tbit+0.1n)
Rdpm dpm_s dpm 100
Bdpa dpa_s 0 V={vdd}*pulse(tfire+tdecide+tlag-tedge/2,tsample+tbit+0.1n)
Rdpa dpa_s dpa 100

* bootstrap of side p at the input common mode, its top-plate pins held 10 mV above the input
Vinp vinp_s 0 0.6
Rinp vinp_s vinp {rsrc}
Vta topa 0 0.61
Vtb topb 0 0.61
Vcp cmp 0 0.6
XBP vinp topa topb cmp cmp cmp cmp cmp cmp cmp cmp trk trkb vdda_clk 0 bootstrap

XPG clk_s clk_b track_en conv_en lo dpa lo dpm lo lo lo trk trkb clkc_m clkc_ab s0 s1 s2 s3
+ sb0 sb1 sb2 sb3 dec k1 k0 lo vdda_clk 0 phase_gen

* loads: what the slice hangs on each line
XWS0 s0 0 cparasitic c=105f $ 25 fF of wire and the selection gates of 18 drivers
XWS1 s1 0 cparasitic c=105f
XWS2 s2 0 cparasitic c=105f
XWS3 s3 0 cparasitic c=105f
XWSB0 sb0 0 cparasitic c=105f
XWSB1 sb1 0 cparasitic c=105f
XWSB2 sb2 0 cparasitic c=105f
XWSB3 sb3 0 cparasitic c=105f
XWTRK trk 0 cparasitic c=105f $ 30 fF of wire, a bootstrap, 18 reset gates and 8 hz inputs
XWTRKB trkb 0 cparasitic c=50f $ 30 fF of wire and a bootstrap
XWCLKM clkc_m 0 cparasitic c=45f $ cmpM's clock input and wire
XWCLKAB clkc_ab 0 cparasitic c=85f $ cmpA's and cmpB's clock inputs and wire
XWDEC dec 0 cparasitic c=20f
XWK1 k1 0 cparasitic c=20f
XWK0 k0 0 cparasitic c=20f
XWDPA dpa 0 cparasitic c=6f
XWDPM dpm 0 cparasitic c=6f

.save time v(vdda_clk) v(clk_s) v(seq) v(trk) v(dpa) v(s3) v(sb3) v(vinp) v(topa) i(vta)
* The header's reltol of 1e-4 took twice the time and moved the decode delay, t_trk and ron_trk by
* less than 0.2 % (tt).
.option reltol=1e-3
.tran 10p {tslot+3.3n} 0 100p
.control
* ngspice lowers trtol to 1 for the whole circuit when XSPICE devices are present; 7 is its default
set xtrtol=7
run
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata phase_gen.dat v(vdda_clk) v(clk_s) v(seq) v(trk) v(dpa) v(s3) v(sb3) v(vinp) v(topa) i(vta)
.endc
.end
