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

* oai211: y = not((a1 or a2) and b and c), c at the bottom of the nmos stack
.subckt pg_oai211 a1 a2 b c y vdda vss wn=1e-6 wp=1e-6 wpc=1e-6
XNB y b m vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XNA1 m a1 mc vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XNA2 m a2 mc vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XNC mc c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XPB y b vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
XPA1 pa a1 vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ stack device, size from caller
XPA2 y a2 pa vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ stack device, size from caller
XPC y c vdda vdda sg13_lv_pmos w={wpc} l=0.13u as={wpc*0.34e-6} ad={wpc*0.34e-6} ps={2*(wpc+0.34e-6)} pd={2*(wpc+0.34e-6)} $ ends the line, size from caller
.ends pg_oai211

* aoi21: y = not((a1 and a2) or b), b on the vdda side
.subckt pg_aoi21 a1 a2 b y vdda vss wn=1e-6 wp=1e-6 wph=1e-6
.param ngp={wp > 3e-6 ? 2*ceil(wp/5e-6) : 1}
.param asp={ngp==1 ? wp*0.34e-6 : (wp/ngp)*(0.68e-6+(ngp-2)/2*0.38e-6)}
.param adp={ngp==1 ? wp*0.34e-6 : (wp/ngp)*0.19e-6*ngp}
.param psp={ngp==1 ? 2*(wp+0.34e-6) : 2*((wp/ngp)*(2+(ngp-2)/2)+0.68e-6+(ngp-2)/2*0.38e-6)}
.param pdp={ngp==1 ? 2*(wp+0.34e-6) : (wp/ngp+0.38e-6)*ngp}
XNA1 y a1 m vss sg13_lv_nmos w={2*wn} l=0.13u as={2*wn*0.34e-6} ad={2*wn*0.34e-6} ps={2*(2*wn+0.34e-6)} pd={2*(2*wn+0.34e-6)} $ stack device, twice the caller's width
XNA2 m a2 vss vss sg13_lv_nmos w={2*wn} l=0.13u as={2*wn*0.34e-6} ad={2*wn*0.34e-6} ps={2*(2*wn+0.34e-6)} pd={2*(2*wn+0.34e-6)} $ stack device, twice the caller's width
XNB y b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XPB pb b vdda vdda sg13_lv_pmos w={wp} l=0.13u ng={ngp} as={asp} ad={adp} ps={psp} pd={pdp} $ stack device, size from caller
XPA1 y a1 pb vdda sg13_lv_pmos w={wp} l=0.13u ng={ngp} as={asp} ad={adp} ps={psp} pd={pdp} $ stack device, size from caller
XPA2 y a2 pb vdda sg13_lv_pmos w={wph} l=0.13u as={wph*0.34e-6} ad={wph*0.34e-6} ps={2*(wph+0.34e-6)} pd={2*(wph+0.34e-6)} $ only holds y high
.ends pg_aoi21

* aoi22: y = not((a1 and a2) or (b1 and b2))
.subckt pg_aoi22 a1 a2 b1 b2 y vdda vss wn=1e-6 wp=2e-6
XNA1 y a1 ma vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XNA2 ma a2 vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XNB1 y b1 mb vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XNB2 mb b2 vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XPA1 pm a1 vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ stack device, size from caller
XPA2 pm a2 vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ stack device, size from caller
XPB1 y b1 pm vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ stack device, size from caller
XPB2 y b2 pm vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ stack device, size from caller
.ends pg_aoi22

* nand3, c at the bottom of the nmos stack
.subckt pg_nand3 a b c y vdda vss wn=1e-6 wp=1e-6 wpc=1e-6
XN1 y a m1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XN2 m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XN3 m2 c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XP1 y a vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
XP2 y b vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
XP3 y c vdda vdda sg13_lv_pmos w={wpc} l=0.13u as={wpc*0.34e-6} ad={wpc*0.34e-6} ps={2*(wpc+0.34e-6)} pd={2*(wpc+0.34e-6)} $ size from caller
.ends pg_nand3

* nand4, d at the bottom of the nmos stack
.subckt pg_nand4 a b c d y vdda vss wn=2e-6 wp=1e-6
XN1 y a m1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XN2 m1 b m2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XN3 m2 c m3 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XN4 m3 d vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XP1 y a vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
XP2 y b vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
XP3 y c vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
XP4 y d vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
.ends pg_nand4

* d latch, transparent while en is high (enb its complement)
.subckt pg_latch d en enb q vdda vss
XP1 f1 d vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum drive, not timed
XP2 xb enb f1 vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XP1
XN2 xb en f2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XP1
XN1 f2 d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XP1
XP3 q xb vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ four decode inputs and wire (~25 fF)
XN3 q xb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XP3
XP4 f3 q vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak keeper
XP5 xb en f3 vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak keeper
XN5 xb enb f4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak keeper
XN4 f4 q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak keeper
.ends pg_latch

* d latch as pg_latch, with q forced low while clrb is low and the latch is held
.subckt pg_latchc d en enb q clrb vdda vss
XP1 f1 d vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ minimum drive, not timed
XP2 xb enb f1 vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XP1
XN2 xb en f2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XP1
XN1 f2 d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XP1
XP3 q xb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two gate inputs and an inverter
XN3 q xb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XP3
XP4 f3 q vdda vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak keeper
XP5 xb en f3 vdda sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak keeper
XN5 xb enb f4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak keeper
XN4 f4 q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ weak keeper
XPC xb clrb vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clear: overcomes the keeper's 0.5u nmos stack while the latch is held
.ends pg_latchc

.subckt phase_gen clk_s clk_b track_en conv_en msb dpa dna dpm dnm dpb dnb trk trkb clkc_m clkc_ab
+ s0 s1 s2 s3 sb0 sb1 sb2 sb3 dec k1 k0 rdy vdda vss

* track, one gate from clk_s
XTE track_en teb vdda vss pg_inv wn=1e-6 wp=2e-6 $ drives the two trk NOR2s (~50 fF); track_en moves on clk_b edges only
XTRK teb clk_s trk vdda vss pg_nor2 wn=6e-6 wp=16e-6 $ ~25 ps fall into ~160 fF at ss_hot (two bootstraps, 18 drivers, wire)
XTB1 teb clk_s trkn vdda vss pg_nor2 wn=1e-6 wp=3e-6 $ copy of trk for the trkb buffer
XTB2 trkn trkb vdda vss pg_inv wn=3e-6 wp=6e-6 $ drives 100 fF (bootstraps) in ~30 ps

* comparator clocks, one gate from clk_b
* A comparator clock falls at clk_b's rise only once an outcome has been decided; an undecided
* comparator goes on evaluating and is reset a few gates after the outcome rises. Reset at clk_b's
* rise, a late decision left a short outcome pulse that moved some drivers and not the sequencer's
* capture (doc/notes/phase_gen-late-decision.md).
XCE conv_en ceb vdda vss pg_inv wn=1e-6 wp=2e-6 $ one aoi21 input; conv_en moves while clk_b is high
XCM clk_b donem ceb clkc_m vdda vss pg_aoi21 wn=8e-6 wp=12e-6 wph=2e-6 $ 12u pmos stack: one comparator clock and wire (~45 fF) in ~40 ps at tt
XMB msb msbb vdda vss pg_inv wn=0.5e-6 wp=1e-6 $ static while a comparator evaluates
XEN conv_en msbb enab vdda vss pg_nand2 wn=1e-6 wp=1e-6 $ one aoi21 input, not timed
XCAB clk_b doneab enab clkc_ab vdda vss pg_aoi21 wn=11e-6 wp=16e-6 wph=2e-6 $ two comparator clocks and wire (~85 fF)

* decided flags
* A flag is set once the decision has been taken (capb low: an outcome is decided and its
* candidates are ready), or while its clock is low, so a clock that was not fired (cmpA and cmpB
* in the MSB cycle) cannot rise during clk_b's high phase. It clears while clk_b is low. Both
* clocks wait for the outcome rather than for their own comparator: cmpM reset on its own
* decision cut short an outcome that still waited for cmpA. A decision that waits for its
* candidates is not reset before it is taken.
XDM capb clkc_m hm donem vdda vss pg_nand3 wn=1.5e-6 wp=4e-6 wpc=4e-6 $ 4u pmos: sets the flag into the aoi21 (~25 fF) in ~60 ps at ss_cold; 1u took 0.5 ns
XHM clk_b donem hm vdda vss pg_nand2 wn=0.5e-6 wp=0.5e-6 $ holds the flag while clk_b is high
XDAB capb clkc_ab hab doneab vdda vss pg_nand3 wn=1.5e-6 wp=4e-6 wpc=4e-6 $ as XDM, for the cmpA and cmpB clock
XHAB clk_b doneab hab vdda vss pg_nand2 wn=0.5e-6 wp=0.5e-6 $ as XHM

* msb as the decode sees it, held while cmpM evaluates
* msb falls one flip-flop after clk_b rises, which cut short the outcome of a late MSB decision.
XMI clkc_m clkc_mb vdda vss pg_inv wn=0.5e-6 wp=1e-6 $ latch enable, not timed
XML msb clkc_mb clkc_m msbl vdda vss pg_latch

* outcome decode
* In the MSB cycle msbl stands in for cmpA's dp and cmpB's dn, so cmpM alone raises s3 or s0.
* sb_k is one gate from the strobes and s_k one inverter after it. The line pair is the drivers'
* write window: it ends once wcb falls, two gates after dec's condition, whatever the comparators
* still hold. dec waits until the sequencer's rdy has followed the previous capture, and the
* window then stays open long enough for a driver to follow the latest candidate (rdy_cover in
* flow/sar_sequencer.sdc), so a driver takes the right state even when its candidates arrive
* after its outcome line has risen.
XB3 dpa msbl dpm wcb sb3 vdda vss pg_oai211 wn=10e-6 wp=2.5e-6 wpc=8e-6 $ 10u three-high nmos stack pulls 125 fF down in ~55 ps at ss_hot; 8u pmos on wcb ends the line in ~0.1 ns; 2.5u on the strobes, which the window's end has made slow-path only
XB2 dpm dna wcb sb2 vdda vss pg_nand3 wn=10e-6 wp=2.5e-6 wpc=8e-6 $ as XB3
XB1 dnm dpb wcb sb1 vdda vss pg_nand3 wn=10e-6 wp=2.5e-6 wpc=8e-6 $ as XB3
XB0 dnb msbl dnm wcb sb0 vdda vss pg_oai211 wn=10e-6 wp=2.5e-6 wpc=8e-6 $ as XB3
XS3 sb3 s3 vdda vss pg_inv wn=5e-6 wp=14e-6 $ 14u pmos charges 105 fF in ~45 ps at ss_hot; 5u nmos ends the line
XS2 sb2 s2 vdda vss pg_inv wn=5e-6 wp=14e-6 $ as XS3
XS1 sb1 s1 vdda vss pg_inv wn=5e-6 wp=14e-6 $ as XS3
XS0 sb0 s0 vdda vss pg_inv wn=5e-6 wp=14e-6 $ as XS3
XN3 dpa msbl dpm n3 vdda vss pg_oai21 wn=2e-6 wp=1.5e-6 $ two nand2 (~12 fF), small so as to load the strobes little
XN2 dpm dna n2 vdda vss pg_nand2 wn=2e-6 wp=1.5e-6 $ as XN3
XN1 dnm dpb n1 vdda vss pg_nand2 wn=2e-6 wp=1.5e-6 $ as XN3
XN0 dnb msbl dnm n0 vdda vss pg_oai21 wn=2e-6 wp=1.5e-6 $ as XN3

* outcome to the sequencer
* k1 and k0 are one gate from n_k and follow the comparators; decb is low while the comparators
* hold an outcome. capb falls once that outcome is decided and the previous capture's candidates
* are ready, and holds until the comparators reset, which it allows (flags above). dec rises when
* capb has fallen and decb, delayed through four inverters, has too: k1 and k0 then lead it and
* pass the sequencer's 4:1 choice before dec's tree clocks the candidate flip-flops, and the
* comparators, which capb resets, hold them until the flip-flops have taken them.
XK1 n3 n2 k1 vdda vss pg_nand2 wn=3e-6 wp=2e-6 $ s3 or s2 into the bridge and ~20 fF of wire; 3u nmos stack for a fast fall
XK0 n3 n1 k0 vdda vss pg_nand2 wn=3e-6 wp=2e-6 $ s3 or s1: as XK1
XD10 n1 n0 d10 vdda vss pg_nand2 wn=2e-6 wp=1e-6 $ s1 or s0: one nor2 input, fast fall
XDN k1 d10 decb vdda vss pg_nor2 wn=2e-6 wp=6e-6 $ 6u pmos stack: decb rises fast after the comparators reset
XWC n3 n2 n1 n0 wc vdda vss pg_nand4 wn=4e-6 wp=1.5e-6 $ an outcome is decided: one gate from n_k, so that capb and the flags come as soon as decb did; 4u nmos stack: wc falls fast once the comparators reset, which re-opens the window
XCP ready cap wc capb vdda vss pg_oai21 wn=3e-6 wp=2e-6 $ capb = not(wc and (ready or cap)): two flag nand3 and two nor2 (~30 fF); 3u nmos stack for the capture edge
XCH capb cap vdda vss pg_inv wn=0.5e-6 wp=1e-6 $ holds capb low once taken, whatever ready does
XDD1 decb dd1 vdda vss pg_inv wn=0.5e-6 wp=1e-6 $ delay stage, minimum size
XDD2 dd1 dd2 vdda vss pg_inv wn=0.5e-6 wp=1e-6 $ as XDD1
XDD3 dd2 dd3 vdda vss pg_inv wn=0.5e-6 wp=1e-6 $ as XDD1
XDD4 dd3 dd4 vdda vss pg_inv wn=1e-6 wp=2e-6 $ drives the two nor2 (~15 fF)
XDEC dd4 capb dec vdda vss pg_nor2 wn=2e-6 wp=6e-6 $ 6u pmos stack: the bridge, ~20 fF of wire and the toggle's enables (~30 fF)
XDI dec decn vdda vss pg_inv wn=0.5e-6 wp=1e-6 $ the toggle's latch enables, not timed
XDEW dd4 capb wcx vdda vss pg_nor2 wn=3e-6 wp=4e-6 $ a copy of dec for the window's end: one inverter input (~25 fF); 3u nmos re-opens the window fast
XWC1 wcx wcb vdda vss pg_inv wn=8e-6 wp=12e-6 $ four decode gates (~80 fF) in ~50 ps at ss_hot: 8u nmos ends the window, 12u pmos opens the next before its decision

* candidates ready: the handshake with the sequencer
* The sequencer toggles rdy once per capture on a flip-flop of its own; tog toggles here on dec.
* ready = (tog == rdy), so it falls a few gates after dec and rises when the sequencer's rdy
* follows. rdy, with the time the window stays open after it, covers the latest candidate
* (flow/bridge_delays.py checks it from the routed timing). Both are cleared between
* conversions: tog while conv_en is low and clk_s high, rdy by the sequencer's frame clear.
XTGI tog togb vdda vss pg_inv wn=0.5e-6 wp=1e-6 $ the toggle's feedback and one aoi22 input
XCLR ceb clk_s clrb vdda vss pg_nand2 wn=0.5e-6 wp=0.5e-6 $ clear: conv_en low and clk_s high, not timed
XTM togb decn dec tm vdda vss pg_latch $ master, open while dec is low
XTS tm dec decn tog clrb vdda vss pg_latchc $ slave, open while dec is high
XRI rdy rdyb vdda vss pg_inv wn=1e-6 wp=2e-6 $ one aoi22 input
XRX tog rdy togb rdyb readyb vdda vss pg_aoi22 wn=2e-6 wp=4e-6 $ readyb = tog xor rdy
XRD readyb ready vdda vss pg_inv wn=2e-6 wp=4e-6 $ one oai21 input
.ends phase_gen
