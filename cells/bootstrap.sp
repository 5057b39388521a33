* bootstrap: bootstrapped top-plate sampling switch of one input side, for both DACs.
*
* One boost network drives the gates of both pass devices (DAC A and DAC B) from one node g, so
* that A and B sample at one instant (Architecture §5, bootstrap row). The same node also drives
* the input-sampling switches of the compensation elements (20 and 30 of each DAC): while
* tracking, their bottom plates sit on this side's input, so those five units store no input
* charge and the top plate's parasitic (comparator inputs, switch junction, wire) is no gain
* error (design review R2; Architecture §5 "Full scale and Cp", way (a)). They open with the
* pass devices; the element's driver, off while tracking, then takes the bottom plate to vcm.
*
* Ports
*   vin    input pin of this side (bench source: rsrc = 50 ohm)
*   topa   top plate of DAC A, this side;  topb  top plate of DAC B, this side
*   ba20 ba30 bb20 bb30   bottom plates of elements 20 and 30 of DAC A and DAC B, this side
*   trk    high = track (switches conduct); trkb its complement (phase_gen)
*   vdda, vss
*
* Operation. Hold (trk = 0): cb is charged to vdda between p (top plate of cb) and q (bottom),
* g is held at vss. Track (trk = 1): q is tied to vin (mpq/mnq), p to g (mpg), so
* v(g) = vin + vdda * cb / (cb + c_g). The sampling instant is trk's fall: mng/mngc discharge g.
* Voltage limits (every gate-source and gate-drain <= 1.32 V at vdda 1.32 V, vin 0.15-1.05 V):
* mngc shields mng from the boosted g; mpg's gate z follows q while tracking, so mpg sees vdda;
* mpc and mpg sit in an n-well tied to p, the highest node.
* Start-up from 0 V: p charges through mpc's well diode and then mpc; g is held low by mng.
*
* Diffusion: 0.34 um per side, as = ad = w * 0.34u, ps = pd = 2 * (w + 0.34u).

.subckt bootstrap vin topa topb ba20 ba30 bb20 bb30 trk trkb vdda vss

* --- pass devices (the sampling switches) ---
* 20/0.13: about 45-55 ohm bootstrapped at ss_hot; with the 50 ohm source and 4.9 pF a side
* (A + B) the linear tracking tau is about 0.4 ns, under the 0.6 ns budget. Minimum length for
* the least gate charge per ohm. Drain (top plate) junction is sampled parasitic: kept single.
XMSA topa g vin vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMSB topb g vin vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* --- input-sampling switches of the compensation elements (bottom plates on vin while tracking) ---
* 2/0.13 for element 20 (4 units, 153 fF + 10 fF wire): about 300 ohm bootstrapped, tau 50 ps;
* 0.5/0.13 for element 30 (1 unit, 38 fF + 4 fF): about 1.2 kohm, tau 50 ps. Their drains sit on
* the bottom side, so their junctions are no top-plate parasitic.
XMCA20 ba20 g vin vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCA30 ba30 g vin vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMCB20 bb20 g vin vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCB30 bb30 g vin vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* --- boost capacitor ---
* 26 x 26 um cap_cmim = 1.04 pF: about 6x the load on g (two 20/0.13 gates, about 100 fF with
* overlaps, the four compensation switches, mnq, mzg and wiring), so g reaches vin + 0.85 vdda.
XCB p q cap_cmim w=26u l=26u

* --- hold: recharge cb, ground g ---
* mpc 2/0.13 pmos, gate g: recharges cb's 1 pF (loses < 10% per conversion) in the 8 ns hold;
* well tied to p so that no junction forward-biases while p sits above vdda.
XMPC p g vdda p sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mnqh 4/0.13: holds q at vss in hold; q carries cb's bottom plate parasitic (about 50 fF).
XMNQH q trkb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* mngc 8/0.13 (gate at vdda) in series with mng 8/0.13 (gate trkb): turn g off in about 50 ps
* (g about 150 fF, two 8 um devices about 300 ohm in series); mngc keeps mng's drain under
* vdda - vt while g is boosted. Both must beat mpg (4 um) until mpz has lifted z.
XMNGC g vdda ng vss sg13_lv_nmos w=8u l=0.13u as=1.36p ad=2.72p ps=8.34u pd=16.68u
XMNG ng trkb vss vss sg13_lv_nmos w=8u l=0.13u as=1.36p ad=2.72p ps=8.34u pd=16.68u

* --- track: cb between vin and g ---
* mnq 4/0.13, gate g: ties q to vin; carries cb's bottom plate and the charge that g takes.
XMNQ q g vin vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* mpg 4/0.13 pmos, gate z: connects p to g; charges g (150 fF) in about 60 ps at tt.
XMPG g z p p sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* mzt 2/0.13, gate trk: pulls z to q when tracking starts (must overpower mpz, 1 um).
XMZT z trk q vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* mzg 1/0.13, gate g: keeps z at q once g is boosted (mzt alone would pass q only to vdda - vt).
XMZG z g q vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* mpz 1/0.13 pmos, gate g: lifts z to p once g has fallen by |vtp|, turning mpg off; weak on
* purpose, it is fought by mzt at the start of tracking.
XMPZ z g p p sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* --- estimated wire and plate loads ---
* g: two pass gates 20 um apart at the array edge, about 60 um of metal.
XWG g vss cparasitic c=8f
* q: cb's bottom plate (Metal5) to substrate, about 5% of cb, plus wire.
XWQ q vss cparasitic c=50f
* p: cb's top plate and short wires.
XWP p vss cparasitic c=5f
.ends bootstrap
