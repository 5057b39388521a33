* sar_analog: analog top of the rovlane-sar slice

.subckt sar_analog vinp vinn vref vcm clk_s clk_b track_en conv_en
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
+ msb dec k1 k0 rdy vdda_cmp vdda_drv vdda_clk vss

* sampling; elements 20, 30, 31 and 32 sample with their bottom plates on the input
XBP vinp tap tbp bap20 bap30 bap31 bap32 bbp20 bbp30 bbp31 bbp32 trk trkb vdda_clk vss bootstrap
XBN vinn tan tbn ban20 ban30 ban31 ban32 bbn20 bbn30 bbn31 bbn32 trk trkb vdda_clk vss bootstrap

* unit array
XARR tap tan tbp tbn
+ bap10 ban10 bap11 ban11 bap12 ban12 bap20 ban20 bap21 ban21 bap22 ban22 bap30 ban30 bap31 ban31
+ bap32 ban32 bbp10 bbn10 bbp11 bbn11 bbp12 bbn12 bbp20 bbn20 bbp21 bbn21 bbp22 bbn22 bbp30 bbn30
+ bbp31 bbn31 bbp32 bbn32
+ vcm vss dac_array

* comparators on the top plates
XCMPA tap tan tap tan clkc_ab dpa dna qa vdda_cmp vss strongarm
XCMPM tap tan tbp tbn clkc_m dpm dnm qm vdda_cmp vss strongarm
XCMPB tbp tbn tbp tbn clkc_ab dpb dnb qb vdda_cmp vss strongarm

* clocks and outcome decode
XPG clk_s clk_b track_en conv_en msb dpa dna dpm dnm dpb dnb trk trkb clkc_m clkc_ab s0 s1 s2 s3
+ sb0 sb1 sb2 sb3 dec k1 k0 rdy vdda_clk vss phase_gen

* gate rail of the drivers' vcm switches
XBST vbst clk_b vref vdda_drv vss boost

* element drivers; elements 20, 30, 31 and 32 are off (hz) while tracking
XDa10 cand0 cand2 cand4 cand6 cand1 cand3 cand5 cand7
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk vss bap10 ban10 vref vcm vbst vdda_drv vss dac_driver seg=1
XDa11 cand8 cand10 cand12 cand14 cand9 cand11 cand13 cand15
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk vss bap11 ban11 vref vcm vbst vdda_drv vss dac_driver seg=1
XDa12 cand16 cand18 cand20 cand22 cand17 cand19 cand21 cand23
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk vss bap12 ban12 vref vcm vbst vdda_drv vss dac_driver seg=1
XDa20 cand24 cand26 cand28 cand30 cand25 cand27 cand29 cand31
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk trk bap20 ban20 vref vcm vbst vdda_drv vss dac_driver seg=2
XDa21 cand32 cand34 cand36 cand38 cand33 cand35 cand37 cand39
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk vss bap21 ban21 vref vcm vbst vdda_drv vss dac_driver seg=2
XDa22 cand40 cand42 cand44 cand46 cand41 cand43 cand45 cand47
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk vss bap22 ban22 vref vcm vbst vdda_drv vss dac_driver seg=2
XDa30 cand48 cand50 cand52 cand54 cand49 cand51 cand53 cand55
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk trk bap30 ban30 vref vcm vbst vdda_drv vss dac_driver seg=3
XDa31 cand56 cand58 cand60 cand62 cand57 cand59 cand61 cand63
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk trk bap31 ban31 vref vcm vbst vdda_drv vss dac_driver seg=3
XDa32 cand64 cand66 cand68 cand70 cand65 cand67 cand69 cand71
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk trk bap32 ban32 vref vcm vbst vdda_drv vss dac_driver seg=3
XDb10 cand72 cand74 cand76 cand78 cand73 cand75 cand77 cand79
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk vss bbp10 bbn10 vref vcm vbst vdda_drv vss dac_driver seg=1
XDb11 cand80 cand82 cand84 cand86 cand81 cand83 cand85 cand87
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk vss bbp11 bbn11 vref vcm vbst vdda_drv vss dac_driver seg=1
XDb12 cand88 cand90 cand92 cand94 cand89 cand91 cand93 cand95
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk vss bbp12 bbn12 vref vcm vbst vdda_drv vss dac_driver seg=1
XDb20 cand96 cand98 cand100 cand102 cand97 cand99 cand101 cand103
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk trk bbp20 bbn20 vref vcm vbst vdda_drv vss dac_driver seg=2
XDb21 cand104 cand106 cand108 cand110 cand105 cand107 cand109 cand111
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk vss bbp21 bbn21 vref vcm vbst vdda_drv vss dac_driver seg=2
XDb22 cand112 cand114 cand116 cand118 cand113 cand115 cand117 cand119
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk vss bbp22 bbn22 vref vcm vbst vdda_drv vss dac_driver seg=2
XDb30 cand120 cand122 cand124 cand126 cand121 cand123 cand125 cand127
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk trk bbp30 bbn30 vref vcm vbst vdda_drv vss dac_driver seg=3
XDb31 cand128 cand130 cand132 cand134 cand129 cand131 cand133 cand135
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk trk bbp31 bbn31 vref vcm vbst vdda_drv vss dac_driver seg=3
XDb32 cand136 cand138 cand140 cand142 cand137 cand139 cand141 cand143
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 trk trk bbp32 bbn32 vref vcm vbst vdda_drv vss dac_driver seg=3

* estimated wire loads
* strobes from the comparators to phase_gen (about 60 um each)
XWDPA dpa vss cparasitic c=6f
XWDNA dna vss cparasitic c=6f
XWDPM dpm vss cparasitic c=6f
XWDNM dnm vss cparasitic c=6f
XWDPB dpb vss cparasitic c=6f
XWDNB dnb vss cparasitic c=6f
* decoded outcome lines run along the row of 18 drivers (about 250 um of Metal2 each)
XWS0 s0 vss cparasitic c=25f
XWS1 s1 vss cparasitic c=25f
XWS2 s2 vss cparasitic c=25f
XWS3 s3 vss cparasitic c=25f
XWSB0 sb0 vss cparasitic c=25f
XWSB1 sb1 vss cparasitic c=25f
XWSB2 sb2 vss cparasitic c=25f
XWSB3 sb3 vss cparasitic c=25f
* trk to two bootstraps and 18 drivers (about 300 um)
XWTRK trk vss cparasitic c=30f
XWTRKB trkb vss cparasitic c=30f
* drivers' gate rail along the row (about 250 um)
XWBST vbst vss cparasitic c=25f
* comparator clocks (about 100 um)
XWCLKM clkc_m vss cparasitic c=5f
XWCLKAB clkc_ab vss cparasitic c=8f
* outcome, msb and rdy between phase_gen and the sequencer (about 200 um)
XWDEC dec vss cparasitic c=20f
XWK1 k1 vss cparasitic c=20f
XWK0 k0 vss cparasitic c=20f
XWMSB msb vss cparasitic c=20f
XWRDY rdy vss cparasitic c=20f
.ends sar_analog
