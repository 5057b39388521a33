cosim_seq: rtl/sar_seq.sp with its bridges at one input level, code 77 = {1, 00, 11, 01}
* Plain ngspice, no device models. make rtl-test runs it at vdd = 1.08, 1.2 and 1.32 to use each
* delay set of the bridges. Reset is released at 7.3 ns, off the clk_s phase. The outcome is set
* 280 ps after clk_b falls and dec rises 20 ps later while conv_en is high. The candidates are
* checked 0.25 ns after the firings of decisions 2 and 4 of the eighth period, after the previous
* decision's candidates at 1.08 V and before the firing's own at 1.32 V; the code in its slot 5.
* rdy must toggle once at decision 1's capture, within the bit period.
.param vdd = 1.2
.param tb = 2.0833333n
.include sar_seq_test.sp

Vclkb clk_b 0 PULSE(0 {vdd} 0 30p 30p {tb/2 - 30p} {tb})
Vclks clk_s 0 PULSE(0 {vdd} 0 30p 30p {3*tb - 30p} {6*tb})
Vrst rst_n 0 PWL(0 0 7.3n 0 7.33n {vdd})
* dec: up 300 ps after clk_b falls while conv_en is high, down 80 ps after clk_b rises
Vdecp decp 0 PULSE(0 {vdd} {tb/2 + 300p} 30p 30p {tb/2 - 250p} {tb})
Bdec dec 0 V = v(conv_en) > {vdd/2} ? v(decp) : 0
* outcomes 3, 0, 3, 1 of one frame, repeated
Vk1 k1 0 PWL(0 0 {tb/2+280p} 0 {tb/2+310p} {vdd} {1.5*tb+280p} {vdd} {1.5*tb+310p} 0
+ {2.5*tb+280p} 0 {2.5*tb+310p} {vdd} {3.5*tb+280p} {vdd} {3.5*tb+310p} 0 {6*tb} 0) r=0
Vk0 k0 0 PWL(0 0 {tb/2+280p} 0 {tb/2+310p} {vdd} {1.5*tb+280p} {vdd} {1.5*tb+310p} 0
+ {2.5*tb+280p} 0 {2.5*tb+310p} {vdd} {6*tb} {vdd}) r=0

Xseq clk_s clk_b rst_n dec k1 k0 track_en conv_en msb
+ cand0 cand1 cand2 cand3 cand4 cand5 cand6 cand7 cand8 cand9 cand10 cand11 cand12 cand13 cand14
+ cand15 cand16 cand17 cand18 cand19 cand20 cand21 cand22 cand23 cand24 cand25 cand26 cand27
+ cand28 cand29 cand30 cand31 cand32 cand33 cand34 cand35 cand36 cand37 cand38 cand39 cand40
+ cand41 cand42 cand43 cand44 cand45 cand46 cand47 cand48 cand49 cand50 cand51 cand52 cand53
+ cand54 cand55 cand56 cand57 cand58 cand59 cand60 cand61 cand62 cand63 cand64 cand65 cand66
+ cand67 cand68 cand69 cand70 cand71 cand72 cand73 cand74 cand75 cand76 cand77 cand78 cand79
+ cand80 cand81 cand82 cand83 cand84 cand85 cand86 cand87 cand88 cand89 cand90 cand91 cand92
+ cand93 cand94 cand95 cand96 cand97 cand98 cand99 cand100 cand101 cand102 cand103 cand104
+ cand105 cand106 cand107 cand108 cand109 cand110 cand111 cand112 cand113 cand114 cand115
+ cand116 cand117 cand118 cand119 cand120 cand121 cand122 cand123 cand124 cand125 cand126
+ cand127 cand128 cand129 cand130 cand131 cand132 cand133 cand134 cand135 cand136 cand137
+ cand138 cand139 cand140 cand141 cand142 cand143 rdy
+ code0 code1 code2 code3 code4 code5 code6 valid 0 sar_seq
* loads
Cl1 valid 0 5f
Cl2 code0 0 5f

.control
set num_threads=1
save v(clk_b) v(valid) v(conv_en) v(track_en) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(cand0) v(cand1) v(cand40) v(cand97) v(cand49) v(cand143) v(cand96) v(rdy)
tran 2p 101n
let tf = 6 * 2.0833333e-9
let t5 = 7 * tf + 5.5 * 2.0833333e-9
let t4 = 7 * tf + 4.5 * 2.0833333e-9
let t2 = 7 * tf + 2.5 * 2.0833333e-9
let t1 = 7 * tf + 1.5 * 2.0833333e-9 + 0.25e-9
let t3 = 7 * tf + 3.5 * 2.0833333e-9 + 0.25e-9
let s1 = 7 * tf + 0.5 * 2.0833333e-9 + 300e-12
let early = 2 * tf
meas tran v_early max v(valid) from=0 to=$&early
meas tran v5 find v(valid) at=$&t5
meas tran v4 find v(valid) at=$&t4
meas tran c0 find v(code0) at=$&t5
meas tran c1 find v(code1) at=$&t5
meas tran c2 find v(code2) at=$&t5
meas tran c3 find v(code3) at=$&t5
meas tran c4 find v(code4) at=$&t5
meas tran c5 find v(code5) at=$&t5
meas tran c6 find v(code6) at=$&t5
meas tran ce2 find v(conv_en) at=$&t2
meas tran ce4 find v(conv_en) at=$&t4
meas tran te2 find v(track_en) at=$&t2
meas tran te4 find v(track_en) at=$&t4
meas tran k0 find v(cand0) at=$&t1
meas tran k1 find v(cand1) at=$&t1
meas tran k40 find v(cand40) at=$&t1
meas tran k97 find v(cand97) at=$&t1
meas tran m1 find v(cand1) at=$&t3
meas tran m49 find v(cand49) at=$&t3
meas tran m96 find v(cand96) at=$&t3
meas tran vhi max v(clk_b) from=0 to=$&early
let half = vhi / 2
meas tran tc1 when v(cand1)=$&half rise=1 td=$&s1
let settle = (tc1 - s1) * 1e9
* rdy toggles once at that capture, within the bit period
meas tran tr1 when v(rdy)=$&half cross=1 td=$&s1
meas tran tr2 when v(rdy)=$&half cross=2 td=$&s1
let rdy_after = (tr1 - s1) * 1e9
let rdy_next = (tr2 - s1) * 1e9
let th = half
let code = (c0 gt th) + 2*(c1 gt th) + 4*(c2 gt th) + 8*(c3 gt th) + 16*(c4 gt th) + 32*(c5 gt th) + 64*(c6 gt th)
let frame_ok = (v5 gt th) and (v4 lt th) and (v_early lt th) and (ce2 gt th) and (ce4 lt th) and (te2 lt th) and (te4 gt th)
let cand_ok = (k1 gt th) and (k40 gt th) and (k97 gt th) and (k0 lt th) and (m1 lt th) and (m49 lt th) and (m96 lt th)
let pass = (code eq 77) and frame_ok and cand_ok and (rdy_after gt 0) and (rdy_after lt 2.0833) and (rdy_next gt 2.0833)
echo "cosim_code = $&code"
echo "cosim_frame_ok = $&frame_ok"
echo "cosim_cand_ok = $&cand_ok"
echo "cosim_cand_after_dec_ns = $&settle"
echo "cosim_rdy_after_dec_ns = $&rdy_after"
echo "cosim_pass = $&pass"
.endc
.end
