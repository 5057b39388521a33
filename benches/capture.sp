capture: decision to the sequencer's capture edge, and the candidates' setup and hold margins
* Three comparators on two pairs of floating 2.45 pF plates and phase_gen, with the loads of the
* slice on the outcome lines. The bottom plates step in the reset phase before each firing to
* give the gates about 1 mV (slow) or 50 mV (fast). Firings 1 and 5 are MSB cycles (msb high),
* where cmpM alone decides at 1 mV; in firing 2 cmpA and in firing 4 cmpB decide last at 1 mV.
* The sequencer's paths are the routed design's at the slow, typical and fast Liberty, from the
* timing reports of flow/run.sh without derate, as in rtl/sar_seq.sp. A decision's candidates
* pass from dec's pin through dec's tree, a candidate flip-flop and the port buffer to the pins:
* the latest path gives cand_margin_ps, against the next firing's fastest outcome line (firing 3
* is the fastest here), and the earliest gives cand_hold_ps, against the end of the decision's own
* outcome line and its complement (the write window that phase_gen closes after dec). The search
* for an outcome line starts 0.2 ns after the firing, before which no decision reaches the decode.
.include cells/strongarm.sp
.include cells/phase_gen.sp

.param tper=2.08333n small=0.525m large=26.25m
.param slow={vdd < 1.14} typ={vdd >= 1.14 && vdd < 1.26}
* routed paths (ps): dec's pin to the latest and to the earliest candidate pin
.param dec_to_cand={slow ? 1180.3 : typ ? 761.0 : 511.1}
.param dec_to_cand_min={slow ? 902.5 : typ ? 569.1 : 379.7}

* supplies
Vcmp vdda_cmp 0 {vdd}
Vclk vdda_clk 0 {vdd}
V06 c06 0 0.6

* clocks and frame
* conv_en rises after the operating point, with the comparators in reset
Vclkb clkb_s 0 PULSE(0 {vdd} 0 30p 30p {tper/2-30p} {tper})
Rclkb clkb_s clk_b {rsrc}
Vclks clk_s 0 0
Vte track_en 0 0
Vce ce_s 0 PWL(0 0 0.3n 0 0.33n {vdd})
Rce ce_s conv_en {rsrc}
Vmsb msb_s 0 PWL(0 {vdd} {tper+0.4n} {vdd} {tper+0.43n} 0 {4*tper+0.4n} 0 {4*tper+0.43n} {vdd})
Rmsb msb_s msb {rsrc}

* plates: bottoms step 0.3 ns after clk_b rises, ahead of firings at tper/2 + k tper
.subckt plate top bot
XC top bot cap_cmim w=40.4u l=40.4u
Rdc top c06 1e9
.ends plate
.param t1={0.3n} t2={tper+0.3n} t3={2*tper+0.3n} t4={3*tper+0.3n} t5={4*tper+0.3n}
Vap ap 0 PWL(0 {vcm} {t1} {vcm} {t1+30p} {vcm+small} {t2} {vcm+small} {t3} {vcm+small}
+ {t3+30p} {vcm-large} {t4} {vcm-large} {t5} {vcm-large} {t5+30p} {vcm-small})
Van an 0 PWL(0 {vcm} {t1} {vcm} {t1+30p} {vcm-small} {t2} {vcm-small} {t3} {vcm-small}
+ {t3+30p} {vcm+large} {t4} {vcm+large} {t5} {vcm+large} {t5+30p} {vcm+small})
Vbp bp 0 PWL(0 {vcm} {t1} {vcm} {t1+30p} {vcm+small} {t2} {vcm+small} {t2+30p} {vcm+large}
+ {t3} {vcm+large} {t3+30p} {vcm-large} {t4} {vcm-large} {t4+30p} {vcm-small} {t5} {vcm-small})
Vbn bn 0 PWL(0 {vcm} {t1} {vcm} {t1+30p} {vcm-small} {t2} {vcm-small} {t2+30p} {vcm-large}
+ {t3} {vcm-large} {t3+30p} {vcm+large} {t4} {vcm+large} {t4+30p} {vcm+small} {t5} {vcm+small})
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
+ sb0 sb1 sb2 sb3 dec k1 k0 vdda_clk 0 phase_gen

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

* the operating point fails with the comparators in reset on floating plates unless the plates
* are held at their common mode for it
.ic v(tap)=0.6 v(tan)=0.6 v(tbp)=0.6 v(tbn)=0.6

.tran 5p {5*tper+2n}
.control
run
let half = v(vdda_cmp)[0]/2
let failed = 0
let outcome_errors = 0
let t_dec_ps = 0
let t_fast_ps = 1e6
let cand_margin_ps = 1e6
let cand_hold_ps = 1e6
let line_close_ps = -1e6
let ready = vector(5)
let early = vector(5)

* per firing: decision, outcome, the times its candidates begin to change and are all there, and
* the outcome line's fall
foreach n 1 2 3 4 5
  let m_tb = -1
  let m_td = -1
  let m_tdf = -1
  meas tran m_tb when v(clk_b)=$&half fall=$n
  meas tran m_td when v(dec)=$&half rise=1 td=$&m_tb
  meas tran m_tdf when v(dec)=$&half fall=1 td=$&m_td
  if m_tb lt 0
    let failed = failed + 1
  end
  if m_td lt m_tb
    let failed = failed + 1
  end
  if m_tdf lt m_td
    let failed = failed + 1
  end
  let td = (m_td - m_tb) * 1e12
  if td gt t_dec_ps
    let t_dec_ps = td
  end
  let probe = m_td + 50e-12
  meas tran m_k1 find v(k1) at=$&probe
  meas tran m_k0 find v(k0) at=$&probe
  let k = 2 * (m_k1 gt half) + (m_k0 gt half)
  let expect = 3 * ($n lt 3)
  if k ne expect
    let outcome_errors = outcome_errors + 1
  end
  let ready[$n - 1] = td + v(path_data)[0]
  let early[$n - 1] = td + v(path_early)[0]

  * the outcome line that rose: its rise after the firing, and when it and its complement end
  foreach k 0 1 2 3
    let m_hi = 0
    let m_from = m_tb + 0.2e-9
    let m_nx = m_tb + 2.06e-9
    meas tran m_hi max v(s$k) from=$&m_from to=$&m_nx
    if m_hi gt half
      let m_sr = -1
      let m_sf = -1
      let m_bf = -1
      meas tran m_sr when v(s$k)=$&half rise=1 td=$&m_from
      meas tran m_sf when v(s$k)=$&half fall=1 td=$&m_sr
      meas tran m_bf when v(sb$k)=$&half rise=1 td=$&m_sr
      if m_sr lt m_tb
        let failed = failed + 1
      end
      if m_sf lt m_sr
        let failed = failed + 1
      end
      let tr = (m_sr - m_tb) * 1e12
      if tr lt t_fast_ps
        let t_fast_ps = tr
      end
      if m_bf lt m_sr
        let failed = failed + 1
      end
      let off = m_sf
      if m_bf gt off
        let off = m_bf
      end
      let close = (off - m_td) * 1e12
      if close gt line_close_ps
        let line_close_ps = close
      end
      let hold = early[$n - 1] - (off - m_tb) * 1e12
      if hold lt cand_hold_ps
        let cand_hold_ps = hold
      end
    end
  end
end

* setup: each decision's candidates against the fastest next outcome line
foreach n 1 2 3 4 5
  let margin = 2083.33 + t_fast_ps - ready[$n - 1]
  if margin lt cand_margin_ps
    let cand_margin_ps = margin
  end
end

if failed gt 0
  echo "capture: error: $&failed measures failed"
  quit 1
end
echo "t_dec_ps = $&t_dec_ps"
echo "t_fast_ps = $&t_fast_ps"
echo "outcome_errors = $&outcome_errors"
echo "cand_margin_ps = $&cand_margin_ps"
echo "cand_hold_ps = $&cand_hold_ps"
echo "line_close_ps = $&line_close_ps"
.endc
.end
