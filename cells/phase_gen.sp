* phase_gen: the slice's phase generator and outcome decode in transistors (IHP SG13G2 sg13_lv).
* Architecture §3 and doc/design.md "Signals" and "Timing".
*
* Ports and function
*   clk_s     in   80 MHz sample clock (bench source through a source resistance, 30 ps edges).
*                  Load: trk's NOR2 (6u n, 2 x 16u p) plus the trkb NOR2: about 55 fF.
*   clk_b     in   480 MHz bit clock. Load: clkc's NOR2 (4u n, 2 x 16u p): about 45 fF.
*   track_en, conv_en  in  frame from the sequencer's bridges (change on clk_b rising edges only).
*                  Load: one inverter each (1u/2u), about 5 fF.
*   dpa dna dpb dnb  in  comparator strobes. Load: two NAND2 inputs (8u n + 3u p for sb_k, 3u n +
*                  1.5u p for s_k) and one OAI222 input (1u n, 0.5u p): about 22 fF each.
*   dpm dnm   in   the middle comparator's strobes, in two outcomes each: about 42 fF each.
*   trk       out  track = track_en AND NOT clk_s, ONE gate (NOR2) from clk_s: the sampling instant.
*                  Sized for about 160 fF: two bootstraps (100 fF), 18 drivers' trk inputs (two
*                  0.5u nmos, ~1.5 fF each), the hz inputs of elements 20 and 30 (4 x ~8 fF), wire.
*   trkb      out  NOT trk, two gates from clk_s; sized for 100 fF (bootstraps).
*   clkc      out  comparator clock = NOT clk_b AND conv_en (one NOR2 from clk_b), sized for 150 fF.
*   s0..s3    out  the outcome, decoded once for all 18 drivers (doc/design.md "Outcome decode"):
*                  s3 = dpm.dpa, s2 = dpm.dna, s1 = dnm.dpb, s0 = dnm.dnb; one-hot once decided,
*                  all low while the comparators reset (the strobes are low then). s3 / s2 need only
*                  M and A, s1 / s0 only M and B: each rises as soon as its two strobes have.
*                  Each s_k drives 36 transmission-gate nmos gates of 1/0.13 um (two in each driver,
*                  ~2.2 fF each with overlap: ~80 fF) plus ~25 fF of wire along the driver row:
*                  sized for 105 fF. Path: NAND2 (3u n / 1.5u p) -> inverter (5u n / 14u p).
*   sb0..sb3  out  complements: one NAND2 of the two strobes (8u n stack, 3u p), ONE gate, so sb_k
*                  falls a little before s_k rises; same 105 fF load (36 pmos gates of 1 um).
*   sel       out  all three comparators decided: (dpa OR dna) AND (dpm OR dnm) AND (dpb OR dnb),
*                  for the sequencer's capture only (on its fall); no driver uses it. Sized for its
*                  input bridge plus ~25 fF of wire.
*   vdda, vss supply.
* Timing (benches/driver.sp): t_trk_ps (clk_s to trk: 55 ps tt, 83-87 ps ss), t_s_ps (the later of
* the two deciding strobes to s_k: 90 ps tt, 137-139 ps ss, 67 ps ff_hot), t_sel_ps (144 ps tt).
* Energy (e_dec_pg_fj): 0.7-0.9 pJ per decision, of which clkc (160 fF) and one s_k / sb_k pair
* (2 x 105 fF) are most. Transistors: 72.

* Fingers (operating-point probes of the kit's models): a pmos wider than 3 um is split into an
* even number of fingers of at most 2.5 um, since one wide pmos finger carries about half the
* current per um (28u pmos at Vsg 1.0 V, tt: 1.13 mA as one finger, 2.5 mA as 14 fingers).
* as/ad/ps/pd follow the kit's own formulas for even finger counts (0.34 um outer, 0.38 um shared).

* ---- helper gates (names prefixed pg_) -------------------------------------------------------
* pg_inv: inverter; sizes from the caller.
.subckt pg_inv a y vdda vss wn=0.5e-6 wp=1e-6
.param ngp={wp > 3e-6 ? 2*ceil(wp/5e-6) : 1}
.param asp={ngp==1 ? wp*0.34e-6 : (wp/ngp)*(0.68e-6+(ngp-2)/2*0.38e-6)}
.param adp={ngp==1 ? wp*0.34e-6 : (wp/ngp)*0.19e-6*ngp}
.param psp={ngp==1 ? 2*(wp+0.34e-6) : 2*((wp/ngp)*(2+(ngp-2)/2)+0.68e-6+(ngp-2)/2*0.38e-6)}
.param pdp={ngp==1 ? 2*(wp+0.34e-6) : (wp/ngp+0.38e-6)*ngp}
XMN y a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XMP y a vdda vdda sg13_lv_pmos w={wp} l=0.13u ng={ngp} as={asp} ad={adp} ps={psp} pd={pdp} $ size from caller
.ends pg_inv

* pg_nor2: y = NOT(a OR b); pmos in series (a on the vdda side, b on the output side).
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

* pg_nand2: y = NOT(a AND b); nmos in series (a at the output).
.subckt pg_nand2 a b y vdda vss wn=1e-6 wp=1e-6
XMN1 y a m vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XMN2 m b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ stack device, size from caller
XMP1 y a vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
XMP2 y b vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
.ends pg_nand2

* pg_oai222: y = NOT((a1 OR a2) AND (b1 OR b2) AND (c1 OR c2)); nmos pairs in series (a at the
* output), pmos pairs in parallel.
.subckt pg_oai222 a1 a2 b1 b2 c1 c2 y vdda vss wn=1e-6 wp=0.5e-6
XNA1 y a1 m1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XNA2 y a2 m1 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XNB1 m1 b1 m2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XNB2 m1 b2 m2 vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XNC1 m2 c1 vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XNC2 m2 c2 vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34e-6} ad={wn*0.34e-6} ps={2*(wn+0.34e-6)} pd={2*(wn+0.34e-6)} $ size from caller
XPA1 pa a1 vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
XPA2 y a2 pa vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
XPB1 pb b1 vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
XPB2 y b2 pb vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
XPC1 pc c1 vdda vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
XPC2 y c2 pc vdda sg13_lv_pmos w={wp} l=0.13u as={wp*0.34e-6} ad={wp*0.34e-6} ps={2*(wp+0.34e-6)} pd={2*(wp+0.34e-6)} $ size from caller
.ends pg_oai222

* ---- the phase generator ----------------------------------------------------------------------
.subckt phase_gen clk_s clk_b track_en conv_en dpa dna dpm dnm dpb dnb trk trkb clkc s0 s1 s2 s3 sb0 sb1 sb2 sb3 sel vdda vss
* track: trk = NOR(clk_s, NOT track_en), one gate from the clk_s pin
XTE track_en teb vdda vss pg_inv wn=1e-6 wp=2e-6 $ drives the two trk NOR2s (~50 fF); not timed (track_en moves on clk_b edges)
XTRK teb clk_s trk vdda vss pg_nor2 wn=6e-6 wp=16e-6 $ clk_s on the output-side pmos and its own nmos: ~25 ps fall into ~160 fF at ss_hot
XTB1 teb clk_s trkn vdda vss pg_nor2 wn=1e-6 wp=3e-6 $ copy of trk that feeds the trkb buffer
XTB2 trkn trkb vdda vss pg_inv wn=3e-6 wp=6e-6 $ drives 100 fF (bootstrap) in ~30 ps
* comparator clock: clkc = NOR(clk_b, NOT conv_en), one gate from clk_b
XCE conv_en ceb vdda vss pg_inv wn=1e-6 wp=2e-6 $ drives clkc's NOR2 (~40 fF); not timed (conv_en moves while clk_b is high)
XCLK ceb clk_b clkc vdda vss pg_nor2 wn=4e-6 wp=16e-6 $ 2 x 16u pmos stack charges 150 fF in ~40 ps at ss_hot
* outcome decode. sb_k: one NAND2 straight from the strobes (cmpM on the output-side nmos, it is
* usually the last to decide). s_k: a small NAND2 and an inverter.
XB3 dpm dpa sb3 vdda vss pg_nand2 wn=8e-6 wp=3e-6 $ 8u nmos stack pulls 105 fF down in ~50 ps at ss_hot (4u: 77 ps to sb_k at tt); 3u pmos: the rise (reset) is not timed
XB2 dpm dna sb2 vdda vss pg_nand2 wn=8e-6 wp=3e-6 $ same, outcome 2
XB1 dnm dpb sb1 vdda vss pg_nand2 wn=8e-6 wp=3e-6 $ same, outcome 1
XB0 dnm dnb sb0 vdda vss pg_nand2 wn=8e-6 wp=3e-6 $ same, outcome 0
XN3 dpm dpa n3 vdda vss pg_nand2 wn=3e-6 wp=1.5e-6 $ drives one 5u/14u inverter (~20 fF), ~6 fF on each strobe
XN2 dpm dna n2 vdda vss pg_nand2 wn=3e-6 wp=1.5e-6 $ same, outcome 2
XN1 dnm dpb n1 vdda vss pg_nand2 wn=3e-6 wp=1.5e-6 $ same, outcome 1
XN0 dnm dnb n0 vdda vss pg_nand2 wn=3e-6 wp=1.5e-6 $ same, outcome 0
XS3 n3 s3 vdda vss pg_inv wn=5e-6 wp=14e-6 $ 14u pmos (6 fingers) charges 105 fF in ~45 ps at ss_hot; 5u nmos: the fall (reset) is not timed
XS2 n2 s2 vdda vss pg_inv wn=5e-6 wp=14e-6 $ same, outcome 2
XS1 n1 s1 vdda vss pg_inv wn=5e-6 wp=14e-6 $ same, outcome 1
XS0 n0 s0 vdda vss pg_inv wn=5e-6 wp=14e-6 $ same, outcome 0
* decided (for the sequencer's capture only): sel = NOT OAI222 of the six strobes
XSL dpm dnm dpa dna dpb dnb seli vdda vss pg_oai222 wn=1e-6 wp=0.5e-6 $ small: ~2 fF on each strobe; drives one inverter
XSS seli sel vdda vss pg_inv wn=1e-6 wp=2e-6 $ drives the sequencer's bridge and ~25 fF of wire
.ends phase_gen
