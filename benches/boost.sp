* boost bench: the rail from a supply ramp, under the slice's 18 drivers converting

.include ../cells/boost.sp
.include ../cells/dac_driver.sp

* the ramp ends at tramp, and three frames of 12.5 ns follow from t0, after start-up
.param tramp=20n t0=51n tf=12.5n

* supplies and references, ramped from 0 V
Vboost vdda_b 0 PWL(0 0 {tramp} {vdd})
Vdrv vdda_d 0 PWL(0 0 {tramp} {vdd})
Vrefs vref_s 0 PWL(0 0 {tramp} {vref})
Rref vref_s vref {rref}
Vcms vcm_s 0 PWL(0 0 {tramp} {vcm})
Rcm vcm_s vcm {rcm}
Vsel vsel 0 PWL(0 0 {tramp} {vdd})
V06 v06 0 0.6

* bit clock through 50 ohm, 30 ps edges, full amplitude from time 0
Vclkb clkb_s 0 PULSE(0 {vdd} 1n 30p 30p 1.01167n 2.08333n)
Rclkb clkb_s clk_b 50

XB vbst clk_b vref vdda_b 0 boost

* conversion pattern
* Moves come 0.55 ns after the falls of clk_b at 1.06, 3.14, 5.22 and 7.31 ns into a frame: the
* MSB move takes the S1 elements out of MID, the next moves the S2 and S3 elements, with one S1
* element back to MID and out again and two elements turned over. At 9.94 ns all 18 elements
* return to MID at once, and the drivers track until 1.0 ns into the next frame.
Vtrk trk_s 0 PWL(0 {vdd} 1.0n {vdd} 1.08n 0 9.94n 0 10.02n {vdd} 12.5n {vdd}) r=0 td={t0}
Rtrk trk_s trk 100
Vm1e m1e_s 0 PWL(0 0 1.60n 0 1.68n {vdd} 9.94n {vdd} 10.02n 0 12.5n 0) r=0 td={t0}
Rm1e m1e_s m1e 100
Vm2e m2e_s 0 PWL(0 0 3.69n 0 3.77n {vdd} 9.94n {vdd} 10.02n 0 12.5n 0) r=0 td={t0}
Rm2e m2e_s m2e 100
Vm3e m3e_s 0 PWL(0 0 5.77n 0 5.85n {vdd} 9.94n {vdd} 10.02n 0 12.5n 0) r=0 td={t0}
Rm3e m3e_s m3e 100
Vm4e m4e_s 0 PWL(0 0 7.86n 0 7.94n {vdd} 9.94n {vdd} 10.02n 0 12.5n 0) r=0 td={t0}
Rm4e m4e_s m4e 100
Vm12 m12_s 0 PWL(0 0 1.60n 0 1.68n {vdd} 3.69n {vdd} 3.77n 0 12.5n 0) r=0 td={t0}
Rm12 m12_s m12 100
Vm13 m13_s 0 PWL(0 0 1.60n 0 1.68n {vdd} 5.77n {vdd} 5.85n 0 12.5n 0) r=0 td={t0}
Rm13 m13_s m13 100
Vm24 m24_s 0 PWL(0 0 3.69n 0 3.77n {vdd} 7.86n {vdd} 7.94n 0 12.5n 0) r=0 td={t0}
Rm24 m24_s m24 100

* drivers: candidate 0 selected throughout, the other selection gates off
XA10 m1e 0 0 0 0 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bap10 ban10 vref vcm vbst vdda_d 0 dac_driver seg=1
XA11 m12 0 0 0 m2e 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bap11 ban11 vref vcm vbst vdda_d 0 dac_driver seg=1
XA12 0 0 0 0 m1e 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bap12 ban12 vref vcm vbst vdda_d 0 dac_driver seg=1
XA20 m2e 0 0 0 0 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bap20 ban20 vref vcm vbst vdda_d 0 dac_driver seg=2
XA21 m4e 0 0 0 m24 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bap21 ban21 vref vcm vbst vdda_d 0 dac_driver seg=2
XA22 m2e 0 0 0 0 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bap22 ban22 vref vcm vbst vdda_d 0 dac_driver seg=2
XA30 m3e 0 0 0 0 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bap30 ban30 vref vcm vbst vdda_d 0 dac_driver seg=3
XA31 0 0 0 0 m3e 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bap31 ban31 vref vcm vbst vdda_d 0 dac_driver seg=3
XA32 m3e 0 0 0 0 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bap32 ban32 vref vcm vbst vdda_d 0 dac_driver seg=3
XB10 0 0 0 0 m1e 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bbp10 bbn10 vref vcm vbst vdda_d 0 dac_driver seg=1
XB11 m1e 0 0 0 0 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bbp11 bbn11 vref vcm vbst vdda_d 0 dac_driver seg=1
XB12 m4e 0 0 0 m13 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bbp12 bbn12 vref vcm vbst vdda_d 0 dac_driver seg=1
XB20 0 0 0 0 m2e 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bbp20 bbn20 vref vcm vbst vdda_d 0 dac_driver seg=2
XB21 m2e 0 0 0 0 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bbp21 bbn21 vref vcm vbst vdda_d 0 dac_driver seg=2
XB22 0 0 0 0 m2e 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bbp22 bbn22 vref vcm vbst vdda_d 0 dac_driver seg=2
XB30 0 0 0 0 m3e 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bbp30 bbn30 vref vcm vbst vdda_d 0 dac_driver seg=3
XB31 m3e 0 0 0 0 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bbp31 bbn31 vref vcm vbst vdda_d 0 dac_driver seg=3
XB32 0 0 0 0 m3e 0 0 0 vsel 0 0 0 0 vsel vsel vsel trk 0 bbp32 bbn32 vref vcm vbst vdda_d 0 dac_driver seg=3

* bottom-plate wiring of the drawn array
XWap10 bap10 0 cparasitic c=126f
XWan10 ban10 0 cparasitic c=126f
XWap11 bap11 0 cparasitic c=126f
XWan11 ban11 0 cparasitic c=126f
XWap12 bap12 0 cparasitic c=126f
XWan12 ban12 0 cparasitic c=126f
XWbp10 bbp10 0 cparasitic c=126f
XWbn10 bbn10 0 cparasitic c=126f
XWbp11 bbp11 0 cparasitic c=126f
XWbn11 bbn11 0 cparasitic c=126f
XWbp12 bbp12 0 cparasitic c=126f
XWbn12 bbn12 0 cparasitic c=126f
XWap20 bap20 0 cparasitic c=96f
XWan20 ban20 0 cparasitic c=96f
XWap21 bap21 0 cparasitic c=96f
XWan21 ban21 0 cparasitic c=96f
XWap22 bap22 0 cparasitic c=96f
XWan22 ban22 0 cparasitic c=96f
XWbp20 bbp20 0 cparasitic c=96f
XWbn20 bbn20 0 cparasitic c=96f
XWbp21 bbp21 0 cparasitic c=96f
XWbn21 bbn21 0 cparasitic c=96f
XWbp22 bbp22 0 cparasitic c=96f
XWbn22 bbn22 0 cparasitic c=96f
XWap30 bap30 0 cparasitic c=41f
XWan30 ban30 0 cparasitic c=41f
XWap31 bap31 0 cparasitic c=41f
XWan31 ban31 0 cparasitic c=41f
XWap32 bap32 0 cparasitic c=41f
XWan32 ban32 0 cparasitic c=41f
XWbp30 bbp30 0 cparasitic c=41f
XWbn30 bbn30 0 cparasitic c=41f
XWbp31 bbp31 0 cparasitic c=41f
XWbn31 bbn31 0 cparasitic c=41f
XWbp32 bbp32 0 cparasitic c=41f
XWbn32 bbn32 0 cparasitic c=41f

* DAC units of 5u x 5u (38 fF): 16, 4 and 1 a element, 63 a half
XCap10 tap bap10 cap_cmim w=5u l=5u m=16
XCap11 tap bap11 cap_cmim w=5u l=5u m=16
XCap12 tap bap12 cap_cmim w=5u l=5u m=16
XCap20 tap bap20 cap_cmim w=5u l=5u m=4
XCap21 tap bap21 cap_cmim w=5u l=5u m=4
XCap22 tap bap22 cap_cmim w=5u l=5u m=4
XCap30 tap bap30 cap_cmim w=5u l=5u m=1
XCap31 tap bap31 cap_cmim w=5u l=5u m=1
XCap32 tap bap32 cap_cmim w=5u l=5u m=1
XCan10 tan ban10 cap_cmim w=5u l=5u m=16
XCan11 tan ban11 cap_cmim w=5u l=5u m=16
XCan12 tan ban12 cap_cmim w=5u l=5u m=16
XCan20 tan ban20 cap_cmim w=5u l=5u m=4
XCan21 tan ban21 cap_cmim w=5u l=5u m=4
XCan22 tan ban22 cap_cmim w=5u l=5u m=4
XCan30 tan ban30 cap_cmim w=5u l=5u m=1
XCan31 tan ban31 cap_cmim w=5u l=5u m=1
XCan32 tan ban32 cap_cmim w=5u l=5u m=1
XCbp10 tbp bbp10 cap_cmim w=5u l=5u m=16
XCbp11 tbp bbp11 cap_cmim w=5u l=5u m=16
XCbp12 tbp bbp12 cap_cmim w=5u l=5u m=16
XCbp20 tbp bbp20 cap_cmim w=5u l=5u m=4
XCbp21 tbp bbp21 cap_cmim w=5u l=5u m=4
XCbp22 tbp bbp22 cap_cmim w=5u l=5u m=4
XCbp30 tbp bbp30 cap_cmim w=5u l=5u m=1
XCbp31 tbp bbp31 cap_cmim w=5u l=5u m=1
XCbp32 tbp bbp32 cap_cmim w=5u l=5u m=1
XCbn10 tbn bbn10 cap_cmim w=5u l=5u m=16
XCbn11 tbn bbn11 cap_cmim w=5u l=5u m=16
XCbn12 tbn bbn12 cap_cmim w=5u l=5u m=16
XCbn20 tbn bbn20 cap_cmim w=5u l=5u m=4
XCbn21 tbn bbn21 cap_cmim w=5u l=5u m=4
XCbn22 tbn bbn22 cap_cmim w=5u l=5u m=4
XCbn30 tbn bbn30 cap_cmim w=5u l=5u m=1
XCbn31 tbn bbn31 cap_cmim w=5u l=5u m=1
XCbn32 tbn bbn32 cap_cmim w=5u l=5u m=1

* top plates: comparator inputs, pass devices and wire
XPtap tap 0 cparasitic c=200f
XPtan tan 0 cparasitic c=200f
XPtbp tbp 0 cparasitic c=200f
XPtbn tbn 0 cparasitic c=200f
RTap tap v06 1G
RTan tan v06 1G
RTbp tbp v06 1G
RTbn tbn v06 1G

.save v(vbst) v(vdda_b) i(Vboost) v(xb.na) v(xb.nb) v(xb.xpua.gt) v(xb.xpub.gt) v(xb.xpua.gc) v(xb.xpub.gc) v(xb.gd)
.tran 50p 88.5n

.control
run

* A failed measure keeps the sentinel, and the run is then voided by an error line.
let fails = 0

* start-up: the last rise into the band 1.17 to 1.32 V before the first frame
let tup = -1
meas tran tup when v(vbst)=1.17 rise=last from=0 to=51n
if tup < 0
  echo "ERROR boost bench: the rail never reached 1.17 V before 51 ns"
  let fails = fails + 1
end
let startup_ns = (tup - 20n)*1e9
if startup_ns < 0
  let startup_ns = 0
end
let vlow = -1
meas tran vlow min v(vbst) from=51n to=88.5n
let vhigh = -1
meas tran vhigh max v(vbst) from=0 to=88.5n
let vsettle = -1
meas tran vsettle min v(vbst) from=$&tup to=51n

* dips: rail just before an event against its lowest point within 1.5 ns after it
* events 1.6 ns (MSB move), 5.77 ns (an S1 element back to MID) and 9.94 ns (all to MID) into a frame
let dip = 0
let k = 0
while k < 3
  let te = 51n + k*12.5n + 1.55n
  let vpre = -1
  let vmin = -1
  meas tran vpre find v(vbst) at=$&te
  let tend = te + 1.5n
  meas tran vmin min v(vbst) from=$&te to=$&tend
  if vpre < 0
    let fails = fails + 1
  end
  if vmin < 0
    let fails = fails + 1
  end
  if vpre - vmin > dip
    let dip = vpre - vmin
  end
  let te = 51n + k*12.5n + 5.72n
  let vpre = -1
  let vmin = -1
  meas tran vpre find v(vbst) at=$&te
  let tend = te + 1.5n
  meas tran vmin min v(vbst) from=$&te to=$&tend
  if vpre < 0
    let fails = fails + 1
  end
  if vmin < 0
    let fails = fails + 1
  end
  if vpre - vmin > dip
    let dip = vpre - vmin
  end
  let te = 51n + k*12.5n + 9.89n
  let vpre = -1
  let vmin = -1
  meas tran vpre find v(vbst) at=$&te
  let tend = te + 1.5n
  meas tran vmin min v(vbst) from=$&te to=$&tend
  if vpre < 0
    let fails = fails + 1
  end
  if vmin < 0
    let fails = fails + 1
  end
  if vpre - vmin > dip
    let dip = vpre - vmin
  end
  let k = k + 1
end

* power from vdda over the last two frames
let pin = -v(vdda_b)*i(Vboost)
let pavg = -1
meas tran pavg avg pin from=63.5n to=88.5n

* gate-source and gate-drain across the nodes that can rise above vdda: the pump's top plates
* against their switch gates, and the rail against the direct path's gate
* the larger of two vectors is (a + b + |a - b|)/2
let s1 = abs(v(xb.na) - v(xb.xpua.gt))
let s2 = abs(v(xb.na) - v(xb.xpua.gc))
let sa = (s1 + s2 + abs(s1 - s2))/2
let s1 = abs(v(xb.nb) - v(xb.xpub.gt))
let s2 = abs(v(xb.nb) - v(xb.xpub.gc))
let sb = (s1 + s2 + abs(s1 - s2))/2
let sd = abs(v(vbst) - v(xb.gd))
let sab = (sa + sb + abs(sa - sb))/2
let sall = (sab + sd + abs(sab - sd))/2
let smax = -1
meas tran smax max sall from=0 to=88.5n

let least = vlow
if vhigh < least
  let least = vhigh
end
if vsettle < least
  let least = vsettle
end
if pavg < least
  let least = pavg
end
if smax < least
  let least = smax
end
if least < 0
  let fails = fails + 1
end
if fails > 0
  echo "ERROR boost bench: $&fails measures failed"
else
  let vbst_max_v = vhigh
  let vbst_min_v = vlow
  let dip_mv = dip*1e3
  let p_boost_mw = pavg*1e3
  let vgs_boost_v = smax
  print startup_ns vbst_max_v vbst_min_v dip_mv p_boost_mw vgs_boost_v
end
.endc
.end
