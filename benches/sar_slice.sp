* sar_slice: the analog top on transistors and the sequencer through d_cosim, as the benches use
* them. The sequencer's bridges take their levels and delays from the corner's vdd.

.include ../cells/sar_analog.sp
.include ../rtl/sar_seq.sp

.subckt sar_slice vinp vinn vref vcm clk_s clk_b rst_n code0 code1 code2 code3 code4 code5 code6
+ valid vdda_cmp vdda_drv vdda_clk vddd vss
XA vinp vinn vref vcm clk_s clk_b track_en conv_en
+ cand0 cand1 cand2 cand3 cand4 cand5 cand6 cand7 cand8 cand9 cand10 cand11 cand12 cand13 cand14
+ cand15 cand16 cand17 cand18 cand19 cand20 cand21 cand22 cand23 cand24 cand25 cand26 cand27
+ cand28 cand29 cand30 cand31 cand32 cand33 cand34 cand35 cand36 cand37 cand38 cand39 cand40
+ cand41 cand42 cand43 cand44 cand45 cand46 cand47 cand48 cand49 cand50 cand51 cand52 cand53
+ cand54 cand55 cand56 cand57 cand58 cand59 cand60 cand61 cand62 cand63 cand64 cand65 cand66
+ cand67 cand68 cand69 cand70 cand71 cand72 cand73 cand74 cand75 cand76 cand77 cand78 cand79
+ cand80 cand81 cand82 cand83 cand84 cand85 cand86 cand87 cand88 cand89 cand90 cand91 cand92
+ cand93 cand94 cand95 cand96 cand97 cand98 cand99 cand100 cand101 cand102 cand103 cand104 cand105
+ cand106 cand107 cand108 cand109 cand110 cand111 cand112 cand113 cand114 cand115 cand116 cand117
+ cand118 cand119 cand120 cand121 cand122 cand123 cand124 cand125 cand126 cand127 cand128 cand129
+ cand130 cand131 cand132 cand133 cand134 cand135 cand136 cand137 cand138 cand139 cand140 cand141
+ cand142 cand143
+ msb dec k1 k0 rdy vdda_cmp vdda_drv vdda_clk vss sar_analog
XS clk_s clk_b rst_n dec k1 k0 track_en conv_en msb
+ cand0 cand1 cand2 cand3 cand4 cand5 cand6 cand7 cand8 cand9 cand10 cand11 cand12 cand13 cand14
+ cand15 cand16 cand17 cand18 cand19 cand20 cand21 cand22 cand23 cand24 cand25 cand26 cand27
+ cand28 cand29 cand30 cand31 cand32 cand33 cand34 cand35 cand36 cand37 cand38 cand39 cand40
+ cand41 cand42 cand43 cand44 cand45 cand46 cand47 cand48 cand49 cand50 cand51 cand52 cand53
+ cand54 cand55 cand56 cand57 cand58 cand59 cand60 cand61 cand62 cand63 cand64 cand65 cand66
+ cand67 cand68 cand69 cand70 cand71 cand72 cand73 cand74 cand75 cand76 cand77 cand78 cand79
+ cand80 cand81 cand82 cand83 cand84 cand85 cand86 cand87 cand88 cand89 cand90 cand91 cand92
+ cand93 cand94 cand95 cand96 cand97 cand98 cand99 cand100 cand101 cand102 cand103 cand104 cand105
+ cand106 cand107 cand108 cand109 cand110 cand111 cand112 cand113 cand114 cand115 cand116 cand117
+ cand118 cand119 cand120 cand121 cand122 cand123 cand124 cand125 cand126 cand127 cand128 cand129
+ cand130 cand131 cand132 cand133 cand134 cand135 cand136 cand137 cand138 cand139 cand140 cand141
+ cand142 cand143 rdy
+ code0 code1 code2 code3 code4 code5 code6 valid vss sar_seq
.ends sar_slice
