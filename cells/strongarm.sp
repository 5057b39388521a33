* strongarm: StrongARM latch comparator with split input pairs and an SR latch (rovlane-sar)

.subckt strongarm inpa inna inpb innb clkc dp dn q vdda vss

* input pairs
XM1a xna inpa tail vss sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u $ 30/0.5, 4 fingers: 15 um2 a half device for offset, drains inner
XM1b xnb inpb tail vss sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u $ 30/0.5: as half a, so the halves weigh equally
XM2a xpa inna tail vss sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u $ 30/0.5: as XM1a
XM2b xpb innb tail vss sg13_lv_nmos w=30u l=0.5u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u $ 30/0.5: as XM1a

* cascode of each half device
* Each half has its own cascode, so that a large input on one half cannot swing the drains of the
* other half's devices: that swing, through their gate-drain capacitance, kicked the top plate of
* the neighbouring comparator by 3.5 mV (doc/notes/strongarm-kickback.md).
XC1a xn vdda xna vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 10/0.13: holds xna while xn falls; gate at vdda regenerates 85 ps faster than at clkc (ss_cold)
XC1b xn vdda xnb vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 10/0.13: as XC1a
XC2a xp vdda xpa vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 10/0.13: as XC1a
XC2b xp vdda xpb vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 10/0.13: as XC1a

* tail: to ground in evaluation, to vdda in reset
XMT tail clkc vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 8/0.13, 2 fingers: slower integration for pre-latch gain; 6u missed 0.7 ns at ss_cold
XMTP tail clkc vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2/0.13: restores tail and input channels within the reset phase at ss_cold

* reset of the input drains and integration nodes
* The input drains are precharged to vdda as well, so that idle input devices stay in depletion
* whatever the gate level (the cascodes alone would leave them a threshold below vdda).
XR1a xna clkc vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.13: about 10 fF of drain
XR1b xnb clkc vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.13: as XR1a
XR2a xpa clkc vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.13: as XR1a
XR2b xpb clkc vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.13: as XR1a
XR1 xn clkc vdda vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3/0.13: 1u left xn at 0.5 V after 1 ns at ss_cold
XR2 xp clkc vdda vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3/0.13: as XR1

* cross-coupled latch
XM3 on op xn vss sg13_lv_nmos w=11u l=0.25u as=3.74p ad=3.74p ps=22.68u pd=22.68u $ 11/0.25: its Vt mismatch reaches the input divided by the pre-latch gain (about 0.9 mV)
XM4 op on xp vss sg13_lv_nmos w=11u l=0.25u as=3.74p ad=3.74p ps=22.68u pd=22.68u $ 11/0.25: as XM3
XM5 on op vdda vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3/0.13: carries the regeneration once xn, xp are near ground
XM6 op on vdda vdda sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ 3/0.13: as XM5
XR3 on clkc vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4/0.13: 2u left on, op 2 mV apart at the next firing (ss_hot)
XR4 op clkc vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4/0.13: as XR3
XEQ on clkc op vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2/0.13: evens out what the unequal XR3, XR4 leave of the last decision

* strobe buffers
XB3P dp on vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4/0.13: raised threshold, dp rises 15 ps sooner at ss_cold
XB3N dp on vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5/0.13: clears dp well before the next firing; 1u misfired at ff_hot
XB6P dn op vdda vdda sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 4/0.13: as XB3P
XB6N dn op vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5/0.13: as XB3N

* SR latch: s1 = nor(dn, s2), s2 = nor(dp, s1)
XS1P1 s1m dn vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.13: drives a few fF
XS1P2 s1 s2 s1m vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.13: series pull-up
XS1N1 s1 dn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5/0.13: minimum
XS1N2 s1 s2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5/0.13: minimum
XS2P1 s2m dp vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.13: drives a few fF
XS2P2 s2 s1 s2m vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.13: series pull-up
XS2N1 s2 dp vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5/0.13: minimum
XS2N2 s2 s1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 0.5/0.13: minimum

* held decision
XQP q s2 vdda vdda sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 2/0.13: 10 fF bridge in about 30 ps
XQN q s2 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.13: 10 fF bridge in about 30 ps

* estimated wire loads
XCW1 xn vss cparasitic c=3f
XCW2 xp vss cparasitic c=3f
XCW3 on vss cparasitic c=2f
XCW4 op vss cparasitic c=2f
XCW5 tail vss cparasitic c=3f
.ends strongarm
