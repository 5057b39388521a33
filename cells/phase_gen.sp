* phase_gen: track and comparator clocks and the outcome decode of the slice, in transistors
* Fingers: a pmos wider than 3 um is split into an even number of fingers of at most 2.5 um, since
* one wide pmos finger carries about half the current per um (28u at Vsg 1.0 V, tt: 1.13 mA as one
* finger, 2.5 mA as 14). as/ad/ps/pd follow the kit's formulas for even finger counts.

* inverter
.subckt pg_inv a y vdda vss wn=0.5e-6 wp=1e-6
.param ngp={wp > 3e-6 ? 2*ceil(wp/5e-6) : 1}
.param asp={ngp==1 ? wp*0.34e-6 : (wp/ngp)*(0.68e-6+(ngp-2)/2*0.38e-6)}
.param adp={ngp==1 ? wp*0.34e-6 : (wp/ngp)*0.19e-6*ngp}
.param psp={ngp==1 ? 2*(wp+0.34e-6) : 2*((wp/ngp)*(2+(ngp-2)/2)+0.68e-6+(ngp-2)/2*0.38e-6)}
.param pdp={ngp==1 ? 2*(wp+0.34e-6) : (wp/ngp+0.38e-6)*ngp}
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XMP y a vdda vdda sg13_lv_pmos w={wp} l=0.13u ng={ngp} as={asp} ad={adp} ps={psp} pd={pdp} $ size from caller
.ends pg_inv

* nor2, a on the vdda side of the pmos stack
.subckt pg_nor2 a b y vdda vss wn=0.5e-6 wp=1.5e-6
.param ngp={wp > 3e-6 ? 2*ceil(wp/5e-6) : 1}
.param asp={ngp==1 ? wp*0.34e-6 : (wp/ngp)*(0.68e-6+(ngp-2)/2*0.38e-6)}
.param adp={ngp==1 ? wp*0.34e-6 : (wp/ngp)*0.19e-6*ngp}
.param psp={ngp==1 ? 2*(wp+0.34e-6) : 2*((wp/ngp)*(2+(ngp-2)/2)+0.68e-6+(ngp-2)/2*0.38e-6)}
.param pdp={ngp==1 ? 2*(wp+0.34e-6) : (wp/ngp+0.38e-6)*ngp}
XMN1 y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XMN2 y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XMP1 m a vdda vdda sg13_lv_pmos w={wp} l=0.13u ng={ngp} as={asp} ad={adp} ps={psp} pd={pdp} $ stack device, size from caller
XMP2 y b m vdda sg13_lv_pmos w={wp} l=0.13u ng={ngp} as={asp} ad={adp} ps={psp} pd={pdp} $ stack device, size from caller
.ends pg_nor2

* nand2, a at the output
.subckt pg_nand2 a b y vdda vss wn=1e-6 wp=1e-6
XMN1 y a m vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XMN2 m b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XMP1 y a vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
XMP2 y b vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
.ends pg_nand2

* oai21: y = not((a1 or a2) and b), b at the output
.subckt pg_oai21 a1 a2 b y vdda vss wn=1e-6 wp=1e-6
XNB y b m vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XNA1 m a1 vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XNA2 m a2 vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XPB y b vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
XPA1 pa a1 vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ stack device, size from caller
XPA2 y a2 pa vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ stack device, size from caller
.ends pg_oai21

.subckt phase_gen clk_s clk_b track_en conv_en msb dpa dna dpm dnm dpb dnb trk trkb clkc_m clkc_ab
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 dec k1 k0 vdda vss

* track, one gate from clk_s
XTE track_en teb vdda vss pg_inv wn=1e-6 wp=2e-6 $ drives the two trk NOR2s (~50 fF); track_en moves on clk_b edges only
XTRK teb clk_s trk vdda vss pg_nor2 wn=6e-6 wp=16e-6 $ ~25 ps fall into ~160 fF at ss_hot (two bootstraps, 18 drivers, wire)
XTB1 teb clk_s trkn vdda vss pg_nor2 wn=1e-6 wp=3e-6 $ copy of trk for the trkb buffer
XTB2 trkn trkb vdda vss pg_inv wn=3e-6 wp=6e-6 $ drives 100 fF (bootstraps) in ~30 ps

* comparator clocks, one gate from clk_b
* cmpA and cmpB are not fired in the MSB cycle, where cmpM alone gives the sign
XCE conv_en ceb vdda vss pg_inv wn=1e-6 wp=2e-6 $ one NOR2 input; conv_en moves while clk_b is high
XCM ceb clk_b clkc_m vdda vss pg_nor2 wn=3e-6 wp=12e-6 $ 12u pmos stack: one comparator clock and wire (~45 fF) in ~40 ps at tt; 8u took 150 ps
XMB msb msbb vdda vss pg_inv wn=0.5e-6 wp=1e-6 $ static while a comparator evaluates
XEN conv_en msbb enab vdda vss pg_nand2 wn=1e-6 wp=1e-6 $ one NOR2 input, not timed
XCAB enab clk_b clkc_ab vdda vss pg_nor2 wn=4e-6 wp=16e-6 $ two comparator clocks and wire (~85 fF)

* outcome decode
* In the MSB cycle msb stands in for cmpA's dp and cmpB's dn, so cmpM alone raises s3 or s0.
* sb_k is one gate from the strobes, s_k two, so sb_k falls a little before s_k rises.
XB3 dpa msb dpm sb3 vdda vss pg_oai21 wn=8e-6 wp=3e-6 $ 8u nmos stack pulls 105 fF down in ~50 ps at ss_hot; the rise (reset) is not timed
XB2 dpm dna sb2 vdda vss pg_nand2 wn=8e-6 wp=3e-6 $ as XB3
XB1 dnm dpb sb1 vdda vss pg_nand2 wn=8e-6 wp=3e-6 $ as XB3
XB0 dnb msb dnm sb0 vdda vss pg_oai21 wn=8e-6 wp=3e-6 $ as XB3
XN3 dpa msb dpm n3 vdda vss pg_oai21 wn=3e-6 wp=1.5e-6 $ drives one 5u/14u inverter and two nand2 (~30 fF)
XN2 dpm dna n2 vdda vss pg_nand2 wn=3e-6 wp=1.5e-6 $ as XN3
XN1 dnm dpb n1 vdda vss pg_nand2 wn=3e-6 wp=1.5e-6 $ as XN3
XN0 dnb msb dnm n0 vdda vss pg_oai21 wn=3e-6 wp=1.5e-6 $ as XN3
XS3 n3 s3 vdda vss pg_inv wn=5e-6 wp=14e-6 $ 14u pmos charges 105 fF in ~45 ps at ss_hot; the fall (reset) is not timed
XS2 n2 s2 vdda vss pg_inv wn=8e-6 wp=14e-6 $ as XS3
XS1 n1 s1 vdda vss pg_inv wn=8e-6 wp=14e-6 $ as XS3
XS0 n0 s0 vdda vss pg_inv wn=8e-6 wp=14e-6 $ as XS3

* outcome to the sequencer
* k1 and k0 are one gate from n_k and dec two gates after k1, so the capture edge comes after its
* data. More delay on dec pushed the capture past clk_b's rise at ss_cold.
XK1 n3 n2 k1 vdda vss pg_nand2 wn=3e-6 wp=2e-6 $ s3 or s2 into the bridge and ~20 fF of wire; 3u nmos stack for a fast fall
XK0 n3 n1 k0 vdda vss pg_nand2 wn=3e-6 wp=2e-6 $ s3 or s1: as XK1
XD10 n1 n0 d10 vdda vss pg_nand2 wn=2e-6 wp=1e-6 $ s1 or s0: one nor2 input, fast fall
XDN k1 d10 decb vdda vss pg_nor2 wn=2e-6 wp=6e-6 $ 6u pmos stack: decb rises fast; 2u nmos: the capture edge
XDEC decb dec vdda vss pg_inv wn=2e-6 wp=4e-6 $ the bridge and ~20 fF of wire
.ends phase_gen
