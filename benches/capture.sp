capture: decision to the sequencer's capture edge, the candidates against the outcome lines, and a late decision
* Three comparators on two pairs of floating 2.45 pF plates and phase_gen, with the loads of the
* slice on the outcome lines. The bottom plates step in the reset phase before each firing to
* give the gates about 1 mV (small), 50 mV (large) or 1 to 30 uV (tiny). Firing 1 is an MSB
* cycle (msb high), where cmpM alone decides at 1 mV; in firing 2 cmpA and in firing 4 cmpB decide
* last at 1 mV. In firing 5 cmpA and cmpB decide large inputs of opposite sign and cmpM, which
* sees their mean, decides the tiny rest late; firings 6 and 7 are fast decisions after it.
* The sequencer's paths are the routed design's at the slow, typical and fast Liberty, from the
* timing reports of flow/run.sh without derate, as in rtl/sar_seq.sp: a decision's candidates
* pass from dec's pin through dec's tree, a candidate flip-flop and the port buffer to the pins,
* and rdy, which toggles once per capture, through its own flip-flop. The bench toggles rdy on dec
* after its earliest path, and one S2 driver's u3 after the latest candidate's, with the deck's
* output ramps. Firing 5's cmpM input is 1 uV at the slow corners, which decides about 1.3 ns
* after the firing, as late as the next firing still comes; at typical and fast 30 uV, since a
* smaller one raises both of cmpM's strobes past the decode's threshold there.
* cand_margin_ps (firing 2, after a 1 mV MSB decision) and late_margin_ps (firing 6, after the
* late one) are the end of the s3 window less the time the driver's storage node reaches 80 % of
* the supply on its new candidate; cand_hold_ps is the earliest candidate, at the start of its
* ramp, against the end of the window and its complement of the decision that launched it. The
* search for an outcome line starts 0.2 ns after the firing, before which no decision reaches the
* decode, and dec is taken as the first rise after the line.
.include cells/strongarm.sp
.include cells/phase_gen.sp
.include cells/dac_driver.sp

.param tper=2.08333n small=0.525m large=26.25m tiny={vdd < 1.14 ? 1u : 30u}
.param slow={vdd < 1.14} typ={vdd >= 1.14 && vdd < 1.26}
* routed paths (ps): dec's pin to the latest and to the earliest candidate pin, and to rdy's pin
.param dec_to_cand={slow ? 1107.9 : typ ? 712.5 : 476.7}
.param dec_to_cand_min={slow ? 881.7 : typ ? 555.7 : 369.8}
.param dec_to_rdy={slow ? 902.5 : typ ? 568.7 : 378.5}
* the output bridges' ramps of rtl/sar_seq.sp (ps)
.param ramp={slow ? 251.0 : typ ? 162.2 : 105.2}

* supplies: they ramp from 0 V, which the operating point needs with phase_gen's latches
Vcmp vdda_cmp 0 PWL(0 0 0.1n {vdd})
Vclk vdda_clk 0 PWL(0 0 0.1n {vdd})
V06 c06 0 0.6

* clocks and frame
* conv_en rises after the operating point, with the comparators in reset
Vclkb clkb_s 0 PULSE(0 {vdd} 0 30p 30p {tper/2-30p} {tper})
Rclkb clkb_s clk_b {rsrc}
* clk_s is high before conv_en rises, which clears phase_gen's toggle as between conversions
Vclks clk_s 0 PWL(0 {vdd} 0.2n {vdd} 0.23n 0)
Vte track_en 0 0
Vce ce_s 0 PWL(0 0 0.3n 0 0.33n {vdd})
Rce ce_s conv_en {rsrc}
Vmsb msb_s 0 PWL(0 {vdd} {tper+0.4n} {vdd} {tper+0.43n} 0)
Rmsb msb_s msb {rsrc}

* plates: bottoms step 0.3 ns after clk_b rises, ahead of firings at tper/2 + k tper
.subckt plate top bot
XC top bot cap_cmim w=40.4u l=40.4u
Rdc top c06 1e9
.ends plate
.param t1={0.3n} t2={tper+0.3n} t3={2*tper+0.3n} t4={3*tper+0.3n} t5={4*tper+0.3n}
.param t6={5*tper+0.3n} t7={6*tper+0.3n}
Vap ap 0 PWL(0 {vcm} {t1} {vcm} {t1+30p} {vcm+(small)} {t2} {vcm+(small)} {t2+30p} {vcm+(small)}
+ {t3} {vcm+(small)} {t3+30p} {vcm+(-large)} {t4} {vcm+(-large)} {t4+30p} {vcm+(-large)}
+ {t5} {vcm+(-large)} {t5+30p} {vcm+(large)} {t6} {vcm+(large)} {t6+30p} {vcm+(large)}
+ {t7} {vcm+(large)} {t7+30p} {vcm+(-large)})
Van an 0 PWL(0 {vcm} {t1} {vcm} {t1+30p} {vcm-(small)} {t2} {vcm-(small)} {t2+30p} {vcm-(small)}
+ {t3} {vcm-(small)} {t3+30p} {vcm-(-large)} {t4} {vcm-(-large)} {t4+30p} {vcm-(-large)}
+ {t5} {vcm-(-large)} {t5+30p} {vcm-(large)} {t6} {vcm-(large)} {t6+30p} {vcm-(large)}
+ {t7} {vcm-(large)} {t7+30p} {vcm-(-large)})
Vbp bp 0 PWL(0 {vcm} {t1} {vcm} {t1+30p} {vcm+(small)} {t2} {vcm+(small)} {t2+30p} {vcm+(large)}
+ {t3} {vcm+(large)} {t3+30p} {vcm+(-large)} {t4} {vcm+(-large)} {t4+30p} {vcm+(-small)}
+ {t5} {vcm+(-small)} {t5+30p} {vcm+(-large+2*tiny)} {t6} {vcm+(-large+2*tiny)}
+ {t6+30p} {vcm+(large)} {t7} {vcm+(large)} {t7+30p} {vcm+(-large)})
Vbn bn 0 PWL(0 {vcm} {t1} {vcm} {t1+30p} {vcm-(small)} {t2} {vcm-(small)} {t2+30p} {vcm-(large)}
+ {t3} {vcm-(large)} {t3+30p} {vcm-(-large)} {t4} {vcm-(-large)} {t4+30p} {vcm-(-small)}
+ {t5} {vcm-(-small)} {t5+30p} {vcm-(-large+2*tiny)} {t6} {vcm-(-large+2*tiny)}
+ {t6+30p} {vcm-(large)} {t7} {vcm-(large)} {t7+30p} {vcm-(-large)})
Rap ap bap {rcm}
Ran an ban {rcm}
Rbp bp bbp {rcm}
Rbn bn bbn {rcm}
XPAP tap bap plate
XPAN tan ban plate
XPBP tbp bbp plate
XPBN tbn bbn plate

* comparators and decode as in the slice
XCMPA tap tan tap tan clkc_ab dpa dna qa vdda_cmp 0 strongarm
XCMPM tap tan tbp tbn clkc_m dpm dnm qm vdda_cmp 0 strongarm
XCMPB tbp tbn tbp tbn clkc_ab dpb dnb qb vdda_cmp 0 strongarm
XPG clk_s clk_b track_en conv_en msb dpa dna dpm dnm dpb dnb trk trkb clkc_m clkc_ab s0 s1 s2 s3
+ sb0 sb1 sb2 sb3 dec k1 k0 rdy vdda_clk 0 phase_gen

* the sequencer's rdy: toggles on each rise of dec, the routed path after dec's pin at the middle
* of its output ramp
Vone one 0 {vdd}
Ardi [ %vd(dec 0) %vd(one 0) %vd(0 0) ] [ d_dec d_one d_zero ] cap_in
.model cap_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
Ardt d_one d_dec d_zero d_zero d_rdy d_rdyn cap_tff
Ardo [ d_rdy ] [ %vd(rdy 0) ] cap_out
.model cap_tff d_tff(clk_delay={dec_to_rdy*1e-12-1e-12-ramp*0.5e-12} set_delay=1p reset_delay=1p ic=0
+ rise_delay=1p fall_delay=1p)
.model cap_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise={ramp*1e-12} t_fall={ramp*1e-12})
XWRDY rdy 0 cparasitic c=10f

* one S2 driver whose u3 candidate changes at every capture, at the latest candidate pin: its
* storage node must follow the candidate before the window of the next s3 decision closes. trk
* clears the storage before firings 1 and 6, the s3 decisions whose candidates it checks.
Acnd d_dec d_cand cap_cand_delay
.model cap_cand_delay d_buffer(rise_delay={dec_to_cand*1e-12-ramp*0.5e-12} fall_delay={dec_to_cand*1e-12-ramp*0.5e-12})
Acnt d_one d_cand d_zero d_zero d_u3 d_u3n cap_tff0
.model cap_tff0 d_tff(clk_delay=1p set_delay=1p reset_delay=1p ic=0 rise_delay=1p fall_delay=1p)
Acno [ d_u3 ] [ %vd(u3 0) ] cap_out
Vtrkd trkd 0 PWL(0 {vdd} 0.25n {vdd} 0.28n 0 {5*tper-0.3n} 0 {5*tper-0.27n} {vdd} {5*tper} {vdd}
+ {5*tper+0.03n} 0)
Vref_d vref_d 0 1.0
Vcm_d vcm_d 0 0.5
Vbst_d vbst_d 0 {vdd+0.2}
XDRV u0 u1 u2 u3 d0 d1 d2 d3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 trkd 0 botp botn vref_d vcm_d vbst_d
+ vdda_clk 0 dac_driver seg=2
Vu0 u0 0 0
Vu1 u1 0 0
Vu2 u2 0 0
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
XLBP botp 0 cparasitic c=160f
XLBN botn 0 cparasitic c=160f

* loads: 18 drivers' selection gates and the wire on each outcome line, as in the slice
XL0 s0 0 cparasitic c=80f
XL1 s1 0 cparasitic c=80f
XL2 s2 0 cparasitic c=80f
XL3 s3 0 cparasitic c=80f
XLB0 sb0 0 cparasitic c=80f
XLB1 sb1 0 cparasitic c=80f
XLB2 sb2 0 cparasitic c=80f
XLB3 sb3 0 cparasitic c=80f
XWS0 s0 0 cparasitic c=25f
XWS1 s1 0 cparasitic c=25f
XWS2 s2 0 cparasitic c=25f
XWS3 s3 0 cparasitic c=25f
XWSB0 sb0 0 cparasitic c=25f
XWSB1 sb1 0 cparasitic c=25f
XWSB2 sb2 0 cparasitic c=25f
XWSB3 sb3 0 cparasitic c=25f
XWDPA dpa 0 cparasitic c=6f
XWDNA dna 0 cparasitic c=6f
XWDPM dpm 0 cparasitic c=6f
XWDNM dnm 0 cparasitic c=6f
XWDPB dpb 0 cparasitic c=6f
XWDNB dnb 0 cparasitic c=6f
XWTRK trk 0 cparasitic c=150f
XWTRKB trkb 0 cparasitic c=130f
XWCLKM clkc_m 0 cparasitic c=5f
XWCLKAB clkc_ab 0 cparasitic c=8f
XWDEC dec 0 cparasitic c=20f
XWK1 k1 0 cparasitic c=20f
XWK0 k0 0 cparasitic c=20f

* the routed paths as node voltages (ps), for the read-out
Vpd path_data 0 {dec_to_cand}
Vpe path_early 0 {dec_to_cand_min}
Vpr ramp_ps 0 {ramp}

* the operating point fails with the comparators in reset on floating plates unless the plates
* are held at their common mode for it
.ic v(tap)=0.6 v(tan)=0.6 v(tbp)=0.6 v(tbn)=0.6

.tran 5p {7*tper+2n}
.control
run
let half = vecmax(v(vdda_cmp))/2
let write_level = vecmax(v(vdda_cmp)) * 0.8
let m_tb_all = 0 * vector(7)
let failed = 0
let outcome_errors = 0
let t_dec_ps = 0
let t_late_ps = 0
let cand_margin_ps = 1e6
let late_margin_ps = 1e6
let cand_hold_ps = 1e6
let line_close_ps = -1e6
let rise = 0 * vector(7)
let closes = 0 * vector(7)
let expects = 0 * vector(7)
let expects[0] = 3
let expects[1] = 3
let expects[5] = 3

* per firing: decision, outcome, the times its candidates begin to change and are all there, and
* its outcome line's rise and end
foreach n 1 2 3 4 5 6 7
  let m_tb = -1
  meas tran m_tb when v(clk_b)=$&half fall=$n
  let m_tb_all[$n - 1] = m_tb
  if m_tb lt 0
    let failed = failed + 1
  end

  * the outcome line that rose: its rise after the firing, and when it and its complement end.
  * A late decision's line can still be high at the next firing's search start, so a line counts
  * for the firing in whose search window it rises.
  let lines = 0
  let m_line = -1
  let m_off = -1
  foreach k 0 1 2 3
    let m_sr = -1
    let m_from = m_tb + 0.2e-9
    let m_nx = m_tb + 2.06e-9
    meas tran m_v0 find v(s$k) at=$&m_from
    if m_v0 gt half
      meas tran m_f0 when v(s$k)=$&half fall=1 td=$&m_from
      let m_from = m_f0
    end
    let m_hi = 0
    if m_from lt m_nx
      meas tran m_hi max v(s$k) from=$&m_from to=$&m_nx
    end
    if m_hi gt half
      meas tran m_sr when v(s$k)=$&half rise=1 td=$&m_from
      if m_sr gt m_tb
        let lines = lines + 1
        let m_sf = -1
        let m_bf = -1
        meas tran m_sf when v(s$k)=$&half fall=1 td=$&m_sr
        meas tran m_bf when v(sb$k)=$&half rise=1 td=$&m_sr
        if m_sf lt m_sr
          let failed = failed + 1
        end
        if m_bf lt m_sr
          let failed = failed + 1
        end
        let m_line = m_sr
        let m_off = m_sf
        if m_bf gt m_off
          let m_off = m_bf
        end
      end
    end
  end
  * exactly one outcome line a firing
  if lines ne 1
    let failed = failed + 1
  end

  * the capture: dec's first rise after the outcome line, which may come after the next firing
  let m_td = -1
  let m_tdf = -1
  meas tran m_td when v(dec)=$&half rise=1 td=$&m_line
  meas tran m_tdf when v(dec)=$&half fall=1 td=$&m_td
  if m_td lt m_line
    let failed = failed + 1
  end
  if m_tdf lt m_td
    let failed = failed + 1
  end
  let td = (m_td - m_tb) * 1e12
  if $n eq 5
    let t_late_ps = td
  else
    if td gt t_dec_ps
      let t_dec_ps = td
    end
  end
  let probe = m_td + 50e-12
  meas tran m_k1 find v(k1) at=$&probe
  meas tran m_k0 find v(k0) at=$&probe
  let k = 2 * (m_k1 gt half) + (m_k0 gt half)
  * firing 5's cmpM decides a few nanovolts and either outcome is right
  if $n ne 5
    if k ne expects[$n - 1]
      let outcome_errors = outcome_errors + 1
    end
  end
  * the window's end after dec, and the earliest of the candidates that dec launches (at the
  * start of its ramp) against it
  let rise[$n - 1] = (m_line - m_tb) * 1e12
  let closes[$n - 1] = m_off
  let close = (m_off - m_td) * 1e12
  if close gt line_close_ps
    let line_close_ps = close
  end
  let hold = v(path_early)[0] - v(ramp_ps)[0] / 2 - close
  if hold lt cand_hold_ps
    let cand_hold_ps = hold
  end
end

* setup: the S2 driver's storage node follows u3 before the window of each s3 decision whose
* candidate changed (firing 2 after the MSB decision, firing 6 after the late one) closes, with
* the node at 80 % of the supply. The margins are the window's end less that crossing.
foreach n 2 6
  let m_w = -1
  let m_from = m_tb_all[$n - 1] + 0.2e-9
  meas tran m_w when v(xdrv.nu)=$&write_level rise=1 td=$&m_from
  if m_w lt m_from
    let failed = failed + 1
  end
  let margin = (closes[$n - 1] - m_w) * 1e12
  if $n eq 6
    let late_margin_ps = margin
  else
    let cand_margin_ps = margin
  end
end

if failed gt 0
  echo "capture: error: $&failed measures failed"
  quit 1
end
echo "t_dec_ps = $&t_dec_ps"
echo "t_late_ps = $&t_late_ps"
echo "outcome_errors = $&outcome_errors"
echo "cand_margin_ps = $&cand_margin_ps"
echo "late_margin_ps = $&late_margin_ps"
echo "cand_hold_ps = $&cand_hold_ps"
echo "line_close_ps = $&line_close_ps"
.endc
.end
