* strongarm: StrongARM latch comparator with NMOS split input pairs and an SR latch (rovlane-sar)
*
* Ports: inpa inna  input half a (p, n)      inpb innb  input half b (p, n)
*        clkc       clock: high = evaluate, low = reset (480 MHz bit clock, 1.04 ns each phase)
*        dp dn      decision strobes: both low in reset; dp rises if (inpa+inpb)/2 > (inna+innb)/2,
*                   else dn; they stay until clkc falls. Designed for 150 fF on EACH of dp and dn
*                   (18 dac_driver selection inputs plus the gate in phase_gen).
*        q          SR latch output (set by dp, reset by dn): 1 = p inputs were higher; holds the
*                   decision through reset. Designed for 10 fF (the sequencer's input bridge).
*        vdda vss   supply, ground
*
* The inputs sit straight on the DAC top plates (cmpA both halves on A, cmpB on B, cmpM half a on A
* and half b on B; Design review, finding R2, fix (a)). The two halves' drain currents are summed on
* the same integration nodes (xn, xp), so the latch decides (v(inpa)+v(inpb))/2 against
* (v(inna)+v(innb))/2 (Architecture §1, §5). The four input devices share one tail node, which is
* precharged to vdda in reset: the idle input devices then sit in depletion (source and drain at
* vdda, gate at 0.15..1.05 V), so the gate capacitance that the top plate sees is small and steady.
*
* Timing (benches/comparator.sp, 2.45 pF top plates on the gates, 150 fF strobe loads): inputs
* settled at clkc rising; dp or dn crosses vdda/2 about 0.68 ns (ss_cold, ss_hot), 0.44 ns (tt)
* after clkc rises for 1 mV, 0.77 ns for 0.25 mV at ss_hot (regeneration tau about 70 ps there);
* q follows dp/dn by ~60 ps. Reset (clkc low) restores xn, xp, on, op and the tail to vdda and
* pulls dp, dn to 0 within the 1.04 ns reset phase at ss_hot and ss_cold, so that the previous
* decision leaves no memory (doc/notes/strongarm-reset-memory.md).
* Loads this cell presents: each input pin about 40 fF of depleted gate plus overlaps in reset,
* within 4 % over 0.15-1.05 V (benches/comparator.sp prints cin_idle_ff = 120 fF for the three pins
* on one top plate, and cin_var_pct); clkc about 40 fF (estimate from gate areas).
*
* Trade (doc/notes/strongarm-offset-energy.md): the offset is set as much by the latch nmos as by
* the input pairs. The integration gain from the inputs to xn - xp when the latch nmos turn on is
* only about 3.4-3.6 (probed: a 10 mV step in one latch nmos threshold moves the trip point by
* 2.8-2.9 mV),
* so 4/0.13 um latch nmos (as in the first cut) added about 2.1 mV sigma. Chosen: input pairs of
* 15 um2 per half device (Vt sigma 1.0 mV at the input) and latch nmos of 11/0.25 um (2.75 um2,
* about 0.9 mV at the input): offset sigma about 1.5-1.7 mV (12 scratch seeds of a near sizing,
* 3 seeds of this one through the offset row; not the 1.2 mV of the plan), energy
* 0.89 pJ per firing at tt (not 0.4 pJ: 0.22 pJ of it charges the 150 fF strobe load, about
* 0.45 pJ the input pairs' channels and the tail and integration nodes).

.subckt strongarm inpa inna inpb innb clkc dp dn q vdda vss

* ---- input pairs: 30/0.5 um per half device, 4 fingers of 7.5 um (drains shared, inner)
XM1a xn inpa tail vss sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
* 30/0.5: half a, p input; 15 um2 per half device: Vt sigma 3.9 mV.um / sqrt(15 um2) = 1.0 mV per
* device, 1.0 mV for the comparator (two devices a side); half the gate charge of the first cut's 30/1
XM1b xn inpb tail vss sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
* 30/0.5: half b, p input; same size as half a so the halves weigh equally
XM2a xp inna tail vss sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
* 30/0.5: half a, n input
XM2b xp innb tail vss sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
* 30/0.5: half b, n input

* ---- tail: switch to ground in evaluation, precharge to vdda in reset
XMT tail clkc vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
* 10/0.13, 2 fingers (tail on the shared drain): 20u (first cut) drew 8 fC more per firing for 20 ps at ss_cold
XMTP tail clkc vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2/0.13: recharges the tail (and the input channels' charge) to vdda well inside the reset phase at ss_cold

* ---- reset of the integration nodes (on while clkc is low)
XR1 xn clkc vdda vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 3/0.13: precharges xn (input drains, channel charge); 1u (first cut) left xn at 0.5 V after 1 ns at ss_cold
XR2 xp clkc vdda vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 3/0.13: precharges xp (as XR1)

* ---- cross-coupled latch: on = out-node discharged when the p inputs are higher
XM3 on op xn vss sg13_lv_nmos w=11u l=0.25u as=3.74p ad=3.74p ps=22.68u pd=22.68u
* 11/0.25: latch nmos; its Vt mismatch reaches the input divided by ~3.6: 4/0.13 added 2.1 mV sigma,
* 11/0.25 (2.75 um2) about 0.9 mV; 8/0.35 matched as well but regenerated with tau 88 ps at ss_hot
* (on/op loaded by its gates), 11/0.25 with 69 ps
XM4 op on xp vss sg13_lv_nmos w=11u l=0.25u as=3.74p ad=3.74p ps=22.68u pd=22.68u
* 11/0.25: latch nmos (mirror of XM3)
XM5 on op vdda vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 3/0.13: latch pmos, restores the losing side to vdda and carries the regeneration once xn, xp
* are near ground (on, op near 0.4 V at ss_hot); its mismatch adds ~0.2 mV at the input
XM6 op on vdda vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 3/0.13: latch pmos (mirror of XM5)
XR3 on clkc vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4/0.13: precharges on (~60 fF with the latch gates) so that dp is low in reset; 2u left on and op
* 2 mV apart at the next firing at ss_hot, a memory of about 0.5 mV at the input
XR4 op clkc vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 4/0.13: precharges op so that dn is low in reset

* ---- output buffers: dp = not(on), dn = not(op), into 150 fF each
XB3P dp on vdda vdda sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 6/0.13: charges 150 fF on dp to vdda/2 in ~0.1 ns at ss_cold; 4u cost 40 ps, 8u loads on
XB3N dp on vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 3/0.13: returns dp to 0 in reset; 2u left dp at 0.16 V 0.3 ns before the next firing at ss_hot
XB6P dn op vdda vdda sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 6/0.13: as XB3P, for dn
XB6N dn op vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 3/0.13: as XB3N, for dn

* ---- SR latch from two NOR2: s1 = nor(dn, s2), s2 = nor(dp, s1); dp sets s1 = 1, dn clears it
XS1P1 s1m dn vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1/0.13: NOR pull-up, drives only a few fF
XS1P2 s1 s2 s1m vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1/0.13: NOR pull-up (series)
XS1N1 s1 dn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5/0.13: NOR pull-down by dn
XS1N2 s1 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5/0.13: NOR pull-down (feedback)
XS2P1 s2m dp vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1/0.13: NOR pull-up
XS2P2 s2 s1 s2m vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1/0.13: NOR pull-up (series)
XS2N1 s2 dp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5/0.13: NOR pull-down by dp
XS2N2 s2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.5/0.13: NOR pull-down (feedback)
* ---- q buffer: q = not(s2) (the s1 level); isolates the latch from the 10 fF bridge load
XQP q s2 vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2/0.13: drives 10 fF in ~30 ps
XQN q s2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 1/0.13: drives 10 fF in ~30 ps

* ---- estimated wire loads
XCW1 xn vss cparasitic c=3f
* xn: wiring among four input drains and the latch
XCW2 xp vss cparasitic c=3f
* xp: as xn
XCW3 on vss cparasitic c=2f
* on: latch to buffer
XCW4 op vss cparasitic c=2f
* op: latch to buffer
XCW5 tail vss cparasitic c=3f
* tail: four input sources and the tail switch
.ends strongarm
