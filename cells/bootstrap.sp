* bootstrap: one input side's sampling switches for DAC A and DAC B, gates boosted from one node g

.subckt bootstrap vin topa topb ba20 ba30 ba31 ba32 bb20 bb30 bb31 bb32 trk trkb vdda vss

* pass devices
* Both top-plate switches share g, so A and B sample at one instant. Their drain junctions sit on
* the top plates and count as sampled parasitic, so each stays one finger.
XMSA topa g vin vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ 45-55 ohm boosted at ss_hot: tau about 0.4 ns with 4.9 pF
XMSB topb g vin vss sg13_lv_nmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u $ as XMSA

* bottom plates of elements 20, 30, 31 and 32 on the input
XMCA20 ba20 g vin vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ about 300 ohm into 4 units: tau 50 ps
XMCA30 ba30 g vin vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ about 1.2 kohm into 1 unit: tau 50 ps
XMCA31 ba31 g vin vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMCA30
XMCA32 ba32 g vin vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMCA30
XMCB20 bb20 g vin vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMCA20
XMCB30 bb30 g vin vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMCA30
XMCB31 bb31 g vin vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMCA30
XMCB32 bb32 g vin vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XMCA30

* boost capacitor
* 26 x 26 um cap_cmim = 1.04 pF: about 6x the load on g (two 20/0.13 gates, about 100 fF with
* overlaps, the eight compensation switches, mnq, mzg and wiring), so g reaches vin + 0.85 vdda.
XCB p q cap_cmim w=26u l=26u

* hold: recharge cb, ground g
* mpc and mpg sit in an n-well tied to p, the highest node, so that no junction forward-biases
* while p is above vdda. From 0 V, p first charges through mpc's well diode.
XMPC p g vdda p sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ refills cb within the 8 ns hold, under 10% lost a conversion
XMNQH q trkb vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds q and its 50 fF at vss
* mngc keeps mng's drain below vdda - vt while g is boosted.
XMNGC g vdda ng vss sg13_lv_nmos w=8u l=0.13u as=1.36p ad=2.72p ps=8.34u pd=16.68u $ with mng, about 300 ohm: g off in about 50 ps
XMNG ng trkb vss vss sg13_lv_nmos w=8u l=0.13u as=1.36p ad=2.72p ps=8.34u pd=16.68u $ as XMNGC; both must beat mpg until mpz lifts z

* track: cb between vin and g
XMNQ q g vin vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ carries cb's bottom plate and the charge g takes
XMPG g z p p sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ charges g (150 fF) in about 60 ps at tt
* z follows q while tracking, so mpg's gate never sees more than vdda.
XMZT z trk q vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ must overpower mpz when tracking starts
XMZG z g q vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ passes q fully once g is boosted, which mzt cannot
* mpz is weak on purpose, because mzt fights it at the start of tracking.
XMPZ z g p p sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ lifts z to p once g has fallen, turning mpg off

* estimated wire and plate loads
XWG g vss cparasitic c=8f $ two pass gates 20 um apart, about 60 um of metal
XWQ q vss cparasitic c=50f $ cb's Metal5 bottom plate, about 5% of cb, plus wire
XWP p vss cparasitic c=5f $ cb's top plate and short wires
.ends bootstrap
