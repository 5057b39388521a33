track: bootstrapped sampling switch of one side, tracking and device voltages
* Both bootstraps (p and n sides), each with both DAC top plates as its load: 2.45 pF of
* cap_cmim each (63 units of 38.3 fF plus the termination), bottom plates at vcm through rcm
* (the p and n currents cancel in rcm for a differential input, as in the slice; the drivers'
* transmission gates, also in that path in the slice, are covered by the driver bench and the
* sine bench). The input comes from ideal sources through rsrc (50 ohm a side), trk/trkb from
* ideal 30 ps edges standing in for phase_gen (the stimulus of this bench). Four 12.5 ns periods: hold 8.5 ns, track 4 ns;
* the input steps between full-scale levels during hold, so that each track phase settles a
* full-scale step.
* Prints:
*   tau_track_ns   time constant of the full-scale step at the top plate (10-90% / ln 9),
*                  source resistance included (budget 0.6 ns, Architecture §5)
*   settle_ns      track start to top plate within 1/4 LSB (3.9 mV, one side) of the input
*   vgs_max_v      largest gate-source or gate-drain voltage of the devices that see the
*                  boosted gate (limit 1.32 V)
*   boost_v        v(g) - vin at the end of tracking, lowest of the high and low input levels

.include ../cells/bootstrap.sp

.param tp=12.5n ttr=4n
vdda vdda 0 {vdd}
vcm_src vcm_s 0 {vcm}
rcm vcm_s vcm {rcm}
* input: 1.05 V and 0.15 V alternately, changed 1 ns into each hold phase
vsig sig 0 pwl(0 0.15 1n 0.15 1.03n 1.05 13.5n 1.05 13.53n 0.15 26n 0.15 26.03n 1.05 38.5n 1.05 38.53n 0.15)
vsign sign 0 pwl(0 1.05 1n 1.05 1.03n 0.15 13.5n 0.15 13.53n 1.05 26n 1.05 26.03n 0.15 38.5n 0.15 38.53n 1.05)
rsrc sig vin {rsrc}
rsrcn sign vinn {rsrc}
* track phase: from 8.5 ns to 12.5 ns in each period, 30 ps edges
vtrk trk 0 pulse(0 {vdd} 8.5n 30p 30p {ttr-30p} {tp})
vtrkb trkb 0 pulse({vdd} 0 8.5n 30p 30p {ttr-30p} {tp})
x1 vin topa topb ba20 ba30 bb20 bb30 trk trkb vdda 0 bootstrap
x2 vinn topan topbn ban20 ban30 bbn20 bbn30 trk trkb vdda 0 bootstrap
* DAC loads: 58 units and the termination at vcm (2.23 pF, 38.6 um square cap_cmim); elements 20
* (4 units, 10 x 7.66 um) and 30 (1 unit, 5 x 5 um) on the compensation switches, each taken to vcm
* in hold by an ideal switch standing in for its driver's MID state.
.model swm sw(ron=300 roff=1e12 vt={vdd/2} vh=0.05)
.subckt dacload top b20 b30 vcm trkb
xc top vcm cap_cmim w=38.6u l=38.6u
xc20 top b20 cap_cmim w=10u l=7.66u
xc30 top b30 cap_cmim w=5u l=5u
s20 b20 vcm trkb 0 swm
s30 b30 vcm trkb 0 swm
.ends dacload
xla topa ba20 ba30 vcm trkb dacload
xlb topb bb20 bb30 vcm trkb dacload
xlan topan ban20 ban30 vcm trkb dacload
xlbn topbn bbn20 bbn30 vcm trkb dacload

.tran 2p 50n
* periods 3 and 4 (after start-up): track from 33.5 ns (rising to 1.05 V) and 46 ns (to 0.15 V)
.meas tran t10 when v(topa)=0.24 rise=1 from=33.5n
.meas tran t90 when v(topa)=0.96 rise=1 from=33.5n
.meas tran tau_track_ns param='(t90-t10)/log(9)*1e9'
.meas tran tset_r when v(topa)=1.0461 rise=1 from=33.5n
.meas tran tset_f when v(topa)=0.1539 fall=1 from=46n
.meas tran settle_ns param='max(tset_r-33.5n, tset_f-46n)*1e9'
.meas tran gsa max par('v(x1.g)-v(vin)') from=20n to=50n
.meas tran gda max par('v(x1.g)-v(topa)') from=20n to=50n
.meas tran pz max par('v(x1.p)-v(x1.z)') from=20n to=50n
.meas tran gz max par('v(x1.g)-v(x1.z)') from=20n to=50n
.meas tran gvdd max par('v(x1.g)-v(vdda)') from=20n to=50n
.meas tran vgs_max_v param='max(max(gsa, gda), max(max(pz, gz), gvdd))'
.meas tran bh find par('v(x1.g)-v(vin)') at=37.4n
.meas tran bl find par('v(x1.g)-v(vin)') at=49.9n
.meas tran boost_v param='min(bh, bl)'
.end
