* sar_seq: the sequencer in ngspice, its d_cosim instance between input and output bridges
* The delays are the routed sequencer's, at the slow (1.08 V), typical and fast (1.32 V) Liberty
* with the flow's extracted parasitics. flow/bridge_delays.py writes them from the timing reports
* of flow/run.sh, and --check compares them (doc/notes/flow-bridge-delays.md).
* The frame outputs are delayed from clk_b's rise at its pin (the mean of their ports) and the
* candidates from dec's rise at its pin (the latest candidate pin of each edge), so that a late
* decision's candidates reach the drivers when the routed design's latest candidate does.

.subckt sar_seq clk_s clk_b rst_n dec k1 k0 track_en conv_en msb cand0 cand1 cand2 cand3 cand4
+ cand5 cand6 cand7 cand8 cand9 cand10 cand11 cand12 cand13 cand14 cand15 cand16 cand17 cand18
+ cand19 cand20 cand21 cand22 cand23 cand24 cand25 cand26 cand27 cand28 cand29 cand30 cand31
+ cand32 cand33 cand34 cand35 cand36 cand37 cand38 cand39 cand40 cand41 cand42 cand43 cand44
+ cand45 cand46 cand47 cand48 cand49 cand50 cand51 cand52 cand53 cand54 cand55 cand56 cand57
+ cand58 cand59 cand60 cand61 cand62 cand63 cand64 cand65 cand66 cand67 cand68 cand69 cand70
+ cand71 cand72 cand73 cand74 cand75 cand76 cand77 cand78 cand79 cand80 cand81 cand82 cand83
+ cand84 cand85 cand86 cand87 cand88 cand89 cand90 cand91 cand92 cand93 cand94 cand95 cand96
+ cand97 cand98 cand99 cand100 cand101 cand102 cand103 cand104 cand105 cand106 cand107 cand108
+ cand109 cand110 cand111 cand112 cand113 cand114 cand115 cand116 cand117 cand118 cand119
+ cand120 cand121 cand122 cand123 cand124 cand125 cand126 cand127 cand128 cand129 cand130
+ cand131 cand132 cand133 cand134 cand135 cand136 cand137 cand138 cand139 cand140 cand141
+ cand142 cand143 rdy code0 code1 code2 code3 code4 code5 code6 valid vss

* input bridges: the mean of the port buffers of k1, k0 and clk_s, one delay for both edges
Ain [ %vd(clk_s vss) %vd(clk_b vss) %vd(rst_n vss) ] [ d_clk_s d_clk_b d_rst_n ] seq_in
.model seq_in adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={vdd < 1.14 ? 145.3p : vdd < 1.26 ? 92.4p : 63.1p}
+ fall_delay={vdd < 1.14 ? 145.3p : vdd < 1.26 ? 92.4p : 63.1p})
* dec, k1 and k0 as the instance sees them: the same port buffers and, at typical, 400 ps more,
* which the candidates' output buffers give back. ngspice's d_cosim loses the outputs of the first
* of two inputs that change within one accepted time step when both change outputs: at typical a
* late decision's dec rises next to clk_b's rise (0.80 to 1.05 ns after the firing against 1.04),
* and the shift keeps every dec edge over 0.16 ns from a clk_b rise at the instance. At the slow
* and fast corners dec comes 0.2 ns or more after and before it (doc/notes/sequencer-cosim-lost-output.md).
Aind [ %vd(dec vss) %vd(k1 vss) %vd(k0 vss) ] [ d_dec d_k1 d_k0 ] seq_dec
.model seq_dec adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay={vdd < 1.14 ? 145.3p : vdd < 1.26 ? 492.4p : 63.1p}
+ fall_delay={vdd < 1.14 ? 145.3p : vdd < 1.26 ? 492.4p : 63.1p})

Aseq [ d_clk_s d_clk_b d_rst_n d_dec d_k1 d_k0 ] [ c_rdy c_track_en c_conv_en c_msb c_valid c_code6
+ c_code5 c_code4 c_code3 c_code2 c_code1 c_code0 c_cand143 c_cand142 c_cand141 c_cand140
+ c_cand139 c_cand138 c_cand137 c_cand136 c_cand135 c_cand134 c_cand133 c_cand132 c_cand131
+ c_cand130 c_cand129 c_cand128 c_cand127 c_cand126 c_cand125 c_cand124 c_cand123 c_cand122
+ c_cand121 c_cand120 c_cand119 c_cand118 c_cand117 c_cand116 c_cand115 c_cand114 c_cand113
+ c_cand112 c_cand111 c_cand110 c_cand109 c_cand108 c_cand107 c_cand106 c_cand105 c_cand104
+ c_cand103 c_cand102 c_cand101 c_cand100 c_cand99 c_cand98 c_cand97 c_cand96 c_cand95 c_cand94
+ c_cand93 c_cand92 c_cand91 c_cand90 c_cand89 c_cand88 c_cand87 c_cand86 c_cand85 c_cand84
+ c_cand83 c_cand82 c_cand81 c_cand80 c_cand79 c_cand78 c_cand77 c_cand76 c_cand75 c_cand74
+ c_cand73 c_cand72 c_cand71 c_cand70 c_cand69 c_cand68 c_cand67 c_cand66 c_cand65 c_cand64
+ c_cand63 c_cand62 c_cand61 c_cand60 c_cand59 c_cand58 c_cand57 c_cand56 c_cand55 c_cand54
+ c_cand53 c_cand52 c_cand51 c_cand50 c_cand49 c_cand48 c_cand47 c_cand46 c_cand45 c_cand44
+ c_cand43 c_cand42 c_cand41 c_cand40 c_cand39 c_cand38 c_cand37 c_cand36 c_cand35 c_cand34
+ c_cand33 c_cand32 c_cand31 c_cand30 c_cand29 c_cand28 c_cand27 c_cand26 c_cand25 c_cand24
+ c_cand23 c_cand22 c_cand21 c_cand20 c_cand19 c_cand18 c_cand17 c_cand16 c_cand15 c_cand14
+ c_cand13 c_cand12 c_cand11 c_cand10 c_cand9 c_cand8 c_cand7 c_cand6 c_cand5 c_cand4 c_cand3
+ c_cand2 c_cand1 c_cand0 ] seq_cosim
* The instance's own delay is 100 ps, more than the slice benches' largest time step (TMAX 90 ps),
* so an output always leaves in the accepted step whose input made it, without cutting the step
* back, and the output buffers carry the rest of each routed delay.
.model seq_cosim d_cosim(simulation="$ROOT/build/rtl/sar_cosim.so" delay=100p)

* flip-flop outputs from clk_b's rise: clock tree, CLK->Q and port buffer
Ab_msb c_msb b_msb seq_ff
Ab_track_en c_track_en b_track_en seq_ff
Ab_conv_en c_conv_en b_conv_en seq_ff
Ab_valid c_valid b_valid seq_ff
Ab_code0 c_code0 b_code0 seq_ff
Ab_code1 c_code1 b_code1 seq_ff
Ab_code2 c_code2 b_code2 seq_ff
Ab_code3 c_code3 b_code3 seq_ff
Ab_code4 c_code4 b_code4 seq_ff
Ab_code5 c_code5 b_code5 seq_ff
Ab_code6 c_code6 b_code6 seq_ff
.model seq_ff d_buffer(rise_delay={vdd < 1.14 ? 433.6p : vdd < 1.26 ? 238.3p : 128.2p}
+ fall_delay={vdd < 1.14 ? 434.2p : vdd < 1.26 ? 238.4p : 129.1p} input_load=0)
* candidate outputs from dec's rise: dec's tree, a candidate flip-flop's CLK->Q and the port
* buffer, at the latest candidate pin
Ab_cand0 c_cand0 b_cand0 seq_cand
Ab_cand1 c_cand1 b_cand1 seq_cand
Ab_cand2 c_cand2 b_cand2 seq_cand
Ab_cand3 c_cand3 b_cand3 seq_cand
Ab_cand4 c_cand4 b_cand4 seq_cand
Ab_cand5 c_cand5 b_cand5 seq_cand
Ab_cand6 c_cand6 b_cand6 seq_cand
Ab_cand7 c_cand7 b_cand7 seq_cand
Ab_cand8 c_cand8 b_cand8 seq_cand
Ab_cand9 c_cand9 b_cand9 seq_cand
Ab_cand10 c_cand10 b_cand10 seq_cand
Ab_cand11 c_cand11 b_cand11 seq_cand
Ab_cand12 c_cand12 b_cand12 seq_cand
Ab_cand13 c_cand13 b_cand13 seq_cand
Ab_cand14 c_cand14 b_cand14 seq_cand
Ab_cand15 c_cand15 b_cand15 seq_cand
Ab_cand16 c_cand16 b_cand16 seq_cand
Ab_cand17 c_cand17 b_cand17 seq_cand
Ab_cand18 c_cand18 b_cand18 seq_cand
Ab_cand19 c_cand19 b_cand19 seq_cand
Ab_cand20 c_cand20 b_cand20 seq_cand
Ab_cand21 c_cand21 b_cand21 seq_cand
Ab_cand22 c_cand22 b_cand22 seq_cand
Ab_cand23 c_cand23 b_cand23 seq_cand
Ab_cand24 c_cand24 b_cand24 seq_cand
Ab_cand25 c_cand25 b_cand25 seq_cand
Ab_cand26 c_cand26 b_cand26 seq_cand
Ab_cand27 c_cand27 b_cand27 seq_cand
Ab_cand28 c_cand28 b_cand28 seq_cand
Ab_cand29 c_cand29 b_cand29 seq_cand
Ab_cand30 c_cand30 b_cand30 seq_cand
Ab_cand31 c_cand31 b_cand31 seq_cand
Ab_cand32 c_cand32 b_cand32 seq_cand
Ab_cand33 c_cand33 b_cand33 seq_cand
Ab_cand34 c_cand34 b_cand34 seq_cand
Ab_cand35 c_cand35 b_cand35 seq_cand
Ab_cand36 c_cand36 b_cand36 seq_cand
Ab_cand37 c_cand37 b_cand37 seq_cand
Ab_cand38 c_cand38 b_cand38 seq_cand
Ab_cand39 c_cand39 b_cand39 seq_cand
Ab_cand40 c_cand40 b_cand40 seq_cand
Ab_cand41 c_cand41 b_cand41 seq_cand
Ab_cand42 c_cand42 b_cand42 seq_cand
Ab_cand43 c_cand43 b_cand43 seq_cand
Ab_cand44 c_cand44 b_cand44 seq_cand
Ab_cand45 c_cand45 b_cand45 seq_cand
Ab_cand46 c_cand46 b_cand46 seq_cand
Ab_cand47 c_cand47 b_cand47 seq_cand
Ab_cand48 c_cand48 b_cand48 seq_cand
Ab_cand49 c_cand49 b_cand49 seq_cand
Ab_cand50 c_cand50 b_cand50 seq_cand
Ab_cand51 c_cand51 b_cand51 seq_cand
Ab_cand52 c_cand52 b_cand52 seq_cand
Ab_cand53 c_cand53 b_cand53 seq_cand
Ab_cand54 c_cand54 b_cand54 seq_cand
Ab_cand55 c_cand55 b_cand55 seq_cand
Ab_cand56 c_cand56 b_cand56 seq_cand
Ab_cand57 c_cand57 b_cand57 seq_cand
Ab_cand58 c_cand58 b_cand58 seq_cand
Ab_cand59 c_cand59 b_cand59 seq_cand
Ab_cand60 c_cand60 b_cand60 seq_cand
Ab_cand61 c_cand61 b_cand61 seq_cand
Ab_cand62 c_cand62 b_cand62 seq_cand
Ab_cand63 c_cand63 b_cand63 seq_cand
Ab_cand64 c_cand64 b_cand64 seq_cand
Ab_cand65 c_cand65 b_cand65 seq_cand
Ab_cand66 c_cand66 b_cand66 seq_cand
Ab_cand67 c_cand67 b_cand67 seq_cand
Ab_cand68 c_cand68 b_cand68 seq_cand
Ab_cand69 c_cand69 b_cand69 seq_cand
Ab_cand70 c_cand70 b_cand70 seq_cand
Ab_cand71 c_cand71 b_cand71 seq_cand
Ab_cand72 c_cand72 b_cand72 seq_cand
Ab_cand73 c_cand73 b_cand73 seq_cand
Ab_cand74 c_cand74 b_cand74 seq_cand
Ab_cand75 c_cand75 b_cand75 seq_cand
Ab_cand76 c_cand76 b_cand76 seq_cand
Ab_cand77 c_cand77 b_cand77 seq_cand
Ab_cand78 c_cand78 b_cand78 seq_cand
Ab_cand79 c_cand79 b_cand79 seq_cand
Ab_cand80 c_cand80 b_cand80 seq_cand
Ab_cand81 c_cand81 b_cand81 seq_cand
Ab_cand82 c_cand82 b_cand82 seq_cand
Ab_cand83 c_cand83 b_cand83 seq_cand
Ab_cand84 c_cand84 b_cand84 seq_cand
Ab_cand85 c_cand85 b_cand85 seq_cand
Ab_cand86 c_cand86 b_cand86 seq_cand
Ab_cand87 c_cand87 b_cand87 seq_cand
Ab_cand88 c_cand88 b_cand88 seq_cand
Ab_cand89 c_cand89 b_cand89 seq_cand
Ab_cand90 c_cand90 b_cand90 seq_cand
Ab_cand91 c_cand91 b_cand91 seq_cand
Ab_cand92 c_cand92 b_cand92 seq_cand
Ab_cand93 c_cand93 b_cand93 seq_cand
Ab_cand94 c_cand94 b_cand94 seq_cand
Ab_cand95 c_cand95 b_cand95 seq_cand
Ab_cand96 c_cand96 b_cand96 seq_cand
Ab_cand97 c_cand97 b_cand97 seq_cand
Ab_cand98 c_cand98 b_cand98 seq_cand
Ab_cand99 c_cand99 b_cand99 seq_cand
Ab_cand100 c_cand100 b_cand100 seq_cand
Ab_cand101 c_cand101 b_cand101 seq_cand
Ab_cand102 c_cand102 b_cand102 seq_cand
Ab_cand103 c_cand103 b_cand103 seq_cand
Ab_cand104 c_cand104 b_cand104 seq_cand
Ab_cand105 c_cand105 b_cand105 seq_cand
Ab_cand106 c_cand106 b_cand106 seq_cand
Ab_cand107 c_cand107 b_cand107 seq_cand
Ab_cand108 c_cand108 b_cand108 seq_cand
Ab_cand109 c_cand109 b_cand109 seq_cand
Ab_cand110 c_cand110 b_cand110 seq_cand
Ab_cand111 c_cand111 b_cand111 seq_cand
Ab_cand112 c_cand112 b_cand112 seq_cand
Ab_cand113 c_cand113 b_cand113 seq_cand
Ab_cand114 c_cand114 b_cand114 seq_cand
Ab_cand115 c_cand115 b_cand115 seq_cand
Ab_cand116 c_cand116 b_cand116 seq_cand
Ab_cand117 c_cand117 b_cand117 seq_cand
Ab_cand118 c_cand118 b_cand118 seq_cand
Ab_cand119 c_cand119 b_cand119 seq_cand
Ab_cand120 c_cand120 b_cand120 seq_cand
Ab_cand121 c_cand121 b_cand121 seq_cand
Ab_cand122 c_cand122 b_cand122 seq_cand
Ab_cand123 c_cand123 b_cand123 seq_cand
Ab_cand124 c_cand124 b_cand124 seq_cand
Ab_cand125 c_cand125 b_cand125 seq_cand
Ab_cand126 c_cand126 b_cand126 seq_cand
Ab_cand127 c_cand127 b_cand127 seq_cand
Ab_cand128 c_cand128 b_cand128 seq_cand
Ab_cand129 c_cand129 b_cand129 seq_cand
Ab_cand130 c_cand130 b_cand130 seq_cand
Ab_cand131 c_cand131 b_cand131 seq_cand
Ab_cand132 c_cand132 b_cand132 seq_cand
Ab_cand133 c_cand133 b_cand133 seq_cand
Ab_cand134 c_cand134 b_cand134 seq_cand
Ab_cand135 c_cand135 b_cand135 seq_cand
Ab_cand136 c_cand136 b_cand136 seq_cand
Ab_cand137 c_cand137 b_cand137 seq_cand
Ab_cand138 c_cand138 b_cand138 seq_cand
Ab_cand139 c_cand139 b_cand139 seq_cand
Ab_cand140 c_cand140 b_cand140 seq_cand
Ab_cand141 c_cand141 b_cand141 seq_cand
Ab_cand142 c_cand142 b_cand142 seq_cand
Ab_cand143 c_cand143 b_cand143 seq_cand
.model seq_cand d_buffer(rise_delay={vdd < 1.14 ? 826.6p : vdd < 1.26 ? 97.0p : 297.9p}
+ fall_delay={vdd < 1.14 ? 814.7p : vdd < 1.26 ? 86.8p : 295.2p} input_load=0)
* rdy from dec's rise: dec's tree, its flip-flop's CLK->Q and the port buffer, at its pin (at
* typical at least 1 ps, since dec reaches the instance 400 ps late)
Ab_rdy c_rdy b_rdy seq_rdy
.model seq_rdy d_buffer(rise_delay={vdd < 1.14 ? 544.7p : vdd < 1.26 ? 1.0p : 171.1p}
+ fall_delay={vdd < 1.14 ? 550.9p : vdd < 1.26 ? 1.0p : 175.0p} input_load=0)

* output bridges: 0 / vdd against vss; ramp = the port's 20 to 80 % transition / 0.6
Aout_rdy [ b_rdy ] [ %vd(rdy vss) ] seq_out_rdy
.model seq_out_rdy dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise={vdd < 1.14 ? 318.5p : vdd < 1.26 ? 205.8p : 132.7p}
+ t_fall={vdd < 1.14 ? 261.7p : vdd < 1.26 ? 158.3p : 108.7p})
Aout_ff [ b_track_en b_conv_en b_msb b_valid b_code0 b_code1 b_code2 b_code3 b_code4 b_code5 b_code6 ]
+ [ %vd(track_en vss) %vd(conv_en vss) %vd(msb vss) %vd(valid vss) %vd(code0 vss) %vd(code1 vss)
+ %vd(code2 vss) %vd(code3 vss) %vd(code4 vss) %vd(code5 vss) %vd(code6 vss) ] seq_out_ff
.model seq_out_ff dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise={vdd < 1.14 ? 146.8p : vdd < 1.26 ? 94.8p : 61.5p}
+ t_fall={vdd < 1.14 ? 123.8p : vdd < 1.26 ? 75.8p : 51.6p})
* (one bridge per element: a single 144-wide dac_bridge crashes ngspice-45 while parsing)
Aout_e0 [ b_cand0 b_cand1 b_cand2 b_cand3 b_cand4 b_cand5 b_cand6 b_cand7 ] [ %vd(cand0 vss)
+ %vd(cand1 vss) %vd(cand2 vss) %vd(cand3 vss) %vd(cand4 vss) %vd(cand5 vss) %vd(cand6 vss)
+ %vd(cand7 vss) ] seq_out_mux
Aout_e1 [ b_cand8 b_cand9 b_cand10 b_cand11 b_cand12 b_cand13 b_cand14 b_cand15 ] [
+ %vd(cand8 vss) %vd(cand9 vss) %vd(cand10 vss) %vd(cand11 vss) %vd(cand12 vss) %vd(cand13 vss)
+ %vd(cand14 vss) %vd(cand15 vss) ] seq_out_mux
Aout_e2 [ b_cand16 b_cand17 b_cand18 b_cand19 b_cand20 b_cand21 b_cand22 b_cand23 ] [
+ %vd(cand16 vss) %vd(cand17 vss) %vd(cand18 vss) %vd(cand19 vss) %vd(cand20 vss)
+ %vd(cand21 vss) %vd(cand22 vss) %vd(cand23 vss) ] seq_out_mux
Aout_e3 [ b_cand24 b_cand25 b_cand26 b_cand27 b_cand28 b_cand29 b_cand30 b_cand31 ] [
+ %vd(cand24 vss) %vd(cand25 vss) %vd(cand26 vss) %vd(cand27 vss) %vd(cand28 vss)
+ %vd(cand29 vss) %vd(cand30 vss) %vd(cand31 vss) ] seq_out_mux
Aout_e4 [ b_cand32 b_cand33 b_cand34 b_cand35 b_cand36 b_cand37 b_cand38 b_cand39 ] [
+ %vd(cand32 vss) %vd(cand33 vss) %vd(cand34 vss) %vd(cand35 vss) %vd(cand36 vss)
+ %vd(cand37 vss) %vd(cand38 vss) %vd(cand39 vss) ] seq_out_mux
Aout_e5 [ b_cand40 b_cand41 b_cand42 b_cand43 b_cand44 b_cand45 b_cand46 b_cand47 ] [
+ %vd(cand40 vss) %vd(cand41 vss) %vd(cand42 vss) %vd(cand43 vss) %vd(cand44 vss)
+ %vd(cand45 vss) %vd(cand46 vss) %vd(cand47 vss) ] seq_out_mux
Aout_e6 [ b_cand48 b_cand49 b_cand50 b_cand51 b_cand52 b_cand53 b_cand54 b_cand55 ] [
+ %vd(cand48 vss) %vd(cand49 vss) %vd(cand50 vss) %vd(cand51 vss) %vd(cand52 vss)
+ %vd(cand53 vss) %vd(cand54 vss) %vd(cand55 vss) ] seq_out_mux
Aout_e7 [ b_cand56 b_cand57 b_cand58 b_cand59 b_cand60 b_cand61 b_cand62 b_cand63 ] [
+ %vd(cand56 vss) %vd(cand57 vss) %vd(cand58 vss) %vd(cand59 vss) %vd(cand60 vss)
+ %vd(cand61 vss) %vd(cand62 vss) %vd(cand63 vss) ] seq_out_mux
Aout_e8 [ b_cand64 b_cand65 b_cand66 b_cand67 b_cand68 b_cand69 b_cand70 b_cand71 ] [
+ %vd(cand64 vss) %vd(cand65 vss) %vd(cand66 vss) %vd(cand67 vss) %vd(cand68 vss)
+ %vd(cand69 vss) %vd(cand70 vss) %vd(cand71 vss) ] seq_out_mux
Aout_e9 [ b_cand72 b_cand73 b_cand74 b_cand75 b_cand76 b_cand77 b_cand78 b_cand79 ] [
+ %vd(cand72 vss) %vd(cand73 vss) %vd(cand74 vss) %vd(cand75 vss) %vd(cand76 vss)
+ %vd(cand77 vss) %vd(cand78 vss) %vd(cand79 vss) ] seq_out_mux
Aout_e10 [ b_cand80 b_cand81 b_cand82 b_cand83 b_cand84 b_cand85 b_cand86 b_cand87 ] [
+ %vd(cand80 vss) %vd(cand81 vss) %vd(cand82 vss) %vd(cand83 vss) %vd(cand84 vss)
+ %vd(cand85 vss) %vd(cand86 vss) %vd(cand87 vss) ] seq_out_mux
Aout_e11 [ b_cand88 b_cand89 b_cand90 b_cand91 b_cand92 b_cand93 b_cand94 b_cand95 ] [
+ %vd(cand88 vss) %vd(cand89 vss) %vd(cand90 vss) %vd(cand91 vss) %vd(cand92 vss)
+ %vd(cand93 vss) %vd(cand94 vss) %vd(cand95 vss) ] seq_out_mux
Aout_e12 [ b_cand96 b_cand97 b_cand98 b_cand99 b_cand100 b_cand101 b_cand102 b_cand103 ] [
+ %vd(cand96 vss) %vd(cand97 vss) %vd(cand98 vss) %vd(cand99 vss) %vd(cand100 vss)
+ %vd(cand101 vss) %vd(cand102 vss) %vd(cand103 vss) ] seq_out_mux
Aout_e13 [ b_cand104 b_cand105 b_cand106 b_cand107 b_cand108 b_cand109 b_cand110 b_cand111 ] [
+ %vd(cand104 vss) %vd(cand105 vss) %vd(cand106 vss) %vd(cand107 vss) %vd(cand108 vss)
+ %vd(cand109 vss) %vd(cand110 vss) %vd(cand111 vss) ] seq_out_mux
Aout_e14 [ b_cand112 b_cand113 b_cand114 b_cand115 b_cand116 b_cand117 b_cand118 b_cand119 ] [
+ %vd(cand112 vss) %vd(cand113 vss) %vd(cand114 vss) %vd(cand115 vss) %vd(cand116 vss)
+ %vd(cand117 vss) %vd(cand118 vss) %vd(cand119 vss) ] seq_out_mux
Aout_e15 [ b_cand120 b_cand121 b_cand122 b_cand123 b_cand124 b_cand125 b_cand126 b_cand127 ] [
+ %vd(cand120 vss) %vd(cand121 vss) %vd(cand122 vss) %vd(cand123 vss) %vd(cand124 vss)
+ %vd(cand125 vss) %vd(cand126 vss) %vd(cand127 vss) ] seq_out_mux
Aout_e16 [ b_cand128 b_cand129 b_cand130 b_cand131 b_cand132 b_cand133 b_cand134 b_cand135 ] [
+ %vd(cand128 vss) %vd(cand129 vss) %vd(cand130 vss) %vd(cand131 vss) %vd(cand132 vss)
+ %vd(cand133 vss) %vd(cand134 vss) %vd(cand135 vss) ] seq_out_mux
Aout_e17 [ b_cand136 b_cand137 b_cand138 b_cand139 b_cand140 b_cand141 b_cand142 b_cand143 ] [
+ %vd(cand136 vss) %vd(cand137 vss) %vd(cand138 vss) %vd(cand139 vss) %vd(cand140 vss)
+ %vd(cand141 vss) %vd(cand142 vss) %vd(cand143 vss) ] seq_out_mux
.model seq_out_mux dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=0
+ t_rise={vdd < 1.14 ? 251.0p : vdd < 1.26 ? 162.2p : 105.2p}
+ t_fall={vdd < 1.14 ? 209.1p : vdd < 1.26 ? 127.6p : 87.2p})
.ends sar_seq
