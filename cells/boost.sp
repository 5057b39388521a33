* boost: regulated boost rail for the drivers' vcm switch gates, IHP SG13G2 sg13_lv

* pmos and nmos with the kit's junction formulas; a pmos wider than 3 um gets fingers of at most 2.5 um
.subckt bst_pmos d g s b w=1e-6 l=0.13e-6
.param ng={w > 3e-6 ? 2*ceil(w/5e-6) : 1}
.param asx={ng==1 ? w*0.34e-6 : (w/ng)*(0.68e-6+(ng-2)/2*0.38e-6)}
.param adx={ng==1 ? w*0.34e-6 : (w/ng)*0.19e-6*ng}
.param psx={ng==1 ? 2*(w+0.34e-6) : 2*((w/ng)*(2+(ng-2)/2)+0.68e-6+(ng-2)/2*0.38e-6)}
.param pdx={ng==1 ? 2*(w+0.34e-6) : (w/ng+0.38e-6)*ng}
XM d g s b sg13_lv_pmos w={w} l={l} ng={ng} as={asx} ad={adx} ps={psx} pd={pdx} $ size from caller
.ends bst_pmos

.subckt bst_nmos d g s b w=1e-6 l=0.13e-6
XM d g s b sg13_lv_nmos w={w} l={l} as={w*0.34e-6} ad={w*0.34e-6} ps={2*(w+0.34e-6)} pd={2*(w+0.34e-6)} $ size from caller
.ends bst_nmos

.subckt bst_inv y a vp vn wn=0.5e-6 wp=1e-6
XN y a vn vn bst_nmos w={wn}
XP y a vp vp bst_pmos w={wp}
.ends bst_inv

.subckt bst_nand2 y a b vp vn wn=0.5e-6 wp=0.5e-6
XNA y a m vn bst_nmos w={wn}
XNB m b vn vn bst_nmos w={wn}
XPA y a vp vp bst_pmos w={wp}
XPB y b vp vp bst_pmos w={wp}
.ends bst_nand2

.subckt bst_nand3 y a b c vp vn wn=0.5e-6 wp=0.5e-6
XNA y a m1 vn bst_nmos w={wn}
XNB m1 b m2 vn bst_nmos w={wn}
XNC m2 c vn vn bst_nmos w={wn}
XPA y a vp vp bst_pmos w={wp}
XPB y b vp vp bst_pmos w={wp}
XPC y c vp vp bst_pmos w={wp}
.ends bst_nand3

.subckt bst_nor2 y a b vp vn wn=0.5e-6 wp=1e-6
XNA y a vn vn bst_nmos w={wn}
XNB y b vn vn bst_nmos w={wn}
XPA m a vp vp bst_pmos w={wp}
XPB y b m vp bst_pmos w={wp}
.ends bst_nor2

* StrongARM for inputs near 1 V: evaluates while ckb is high, q high when inp > inn
.subckt bst_cmp inp inn ckb q qb vdda vss win=1e-6 lin=0.5e-6 winn=1e-6
XMT tail ckb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.13: 6 mV resolved in about 0.86 ns at ss_cold, within the half period
XM1 xn inp tail vss sg13_lv_nmos w={win} l={lin} as={win*0.34e-6} ad={win*0.34e-6} ps={2*(win+0.34e-6)} pd={2*(win+0.34e-6)} $ size from caller
XM2 xp inn tail vss sg13_lv_nmos w={winn} l={lin} as={winn*0.34e-6} ad={winn*0.34e-6} ps={2*(winn+0.34e-6)} pd={2*(winn+0.34e-6)} $ size from caller
XM3 on op xn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1/0.13: wider did not regenerate faster at ss_cold
XM4 op on xp vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM3
XM5 on op vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM3
XM6 op on vdda vdda sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as XM3
XR1 xn ckb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum
XR2 xp ckb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum
XR3 on ckb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum
XR4 op ckb vdda vdda sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ minimum

* The SR latch hangs on inverters, so that its state does not load on and op unequally: loaded
* directly it held the last decision against 60 mV at tt.
XBN don on vdda vss bst_inv
XBP dop op vdda vss bst_inv
XSQ q dop qb vdda vss bst_nor2
XSQB qb don q vdda vss bst_nor2
.ends bst_cmp

* one pump cap with its switches, kicked while p is high
.subckt bst_phase n p vbst vdda vss

* switch sequence
XD1 p1 p vdda vss bst_inv
XD2 pd p1 vdda vss bst_inv
XGT1 gtb p pd vdda vss bst_nand2 wn=2u wp=2u $ drives the transfer gate's two drivers
XGT2 xt gtb vdda vss bst_inv wn=1u wp=2u $ as XGT1
XGC1 gcb p pd vdda vss bst_nor2 wn=1u wp=2u $ drives XGC2 only
XGC2 gc gcb vdda vss bst_inv wn=2u wp=4u $ drives the 20u charge switch

* bottom plate, four gates after the switches' own
XB1 b1 pd vdda vss bst_inv
XB2 b2 b1 vdda vss bst_inv
XB3 b3 b2 vdda vss bst_inv wn=2u wp=4u $ tapers to XB4
XB4 b b3 vdda vss bst_inv wn=2.5u wp=5u $ a slower kick keeps the top plate within 1.32 V of the transfer gate
XF n b cap_cmim w=15.2u l=15.2u $ 0.35 pF
XC n gc vdda vbst bst_pmos w=20u $ recharges the cap while its bottom plate falls

* transfer switch
XTU gt xt vdda vdda bst_pmos w=6u $ turns the 40u transfer switch off
XTD gt xt vss vss bst_nmos w=4u $ transfer gate on before the bottom plate moves
XT n gt vbst vbst bst_pmos w=60u $ holds the top plate within about 50 mV of vbst during a kick

* estimated wire load
XWN n vss cparasitic c=10f
.ends bst_phase

.subckt boost vbst clk_b vref vdda vss

* clock
XCK1 ckb clk_b vdda vss bst_inv wn=0.5u wp=1u $ small load on the shared bit clock
XCK2 ck ckb vdda vss bst_inv wn=1u wp=2u $ drives XGP only

* divider: vfb = 0.8 vbst, with speed-up caps in the same ratio
XRT vbst vfb vss rhigh w=0.5u l=73u $ 0.25 of the bottom string: 1.25 V against vref
XRB1 vfb rb1 vss rhigh w=0.5u l=73u $ about 200 kohm: 1.2 uA from the rail
XRB2 rb1 rb2 vss rhigh w=0.5u l=73u $ as XRB1
XRB3 rb2 rb3 vss rhigh w=0.5u l=73u $ as XRB1
XRB4 rb3 vss vss rhigh w=0.5u l=73u $ as XRB1
XCFT vbst vfb cap_cmim w=20u l=20u $ 0.6 pF: holds vfb against both comparators' kickback
XCFB vfb vss cap_cmim w=10u l=10u $ with the strings' own capacitance, 0.8 at 0.34 to 1 GHz

* divider: vdfb = 0.776 vdda, so that lo means vbst below 0.97 vdda
XRDT vdda vdfb vss rhigh w=0.5u l=84.3u $ 0.289 of the bottom string
XRDB1 vdfb rd1 vss rhigh w=0.5u l=73u $ as XRB1
XRDB2 rd1 rd2 vss rhigh w=0.5u l=73u $ as XRB1
XRDB3 rd2 rd3 vss rhigh w=0.5u l=73u $ as XRB1
XRDB4 rd3 vss vss rhigh w=0.5u l=73u $ as XRB1
XCDT vdda vdfb cap_cmim w=14u l=14u $ holds vdfb against the comparator's kickback
XCDB vdfb vss cap_cmim w=7u l=7u $ as XCFB, 0.776

* decisions at clk_b's fall: en while vbst is below 1.25 vref, lo while it is below 0.97 vdda
XC1 vref vfb ckb en enb vdda vss bst_cmp win=1u winn=1u lin=0.5u $ 1/0.5: 5.5 mV threshold sigma a device
XC2 vdfb vfb ckb lo lob vdda vss bst_cmp win=1u winn=1u lin=0.3u $ 1/0.3: 7 mV sigma a device against a 30 mV margin

* direct path from vdda while vbst is below 0.97 vdda, pump otherwise
XGD gd en lo vdda vss bst_nand2 wn=1u wp=1u $ drives the 40u direct path
XPD vbst gd vdda vbst bst_pmos w=40u $ carries the decoupling's charge with the supply ramp
XPRE vdda vdda vbst vss bst_nmos w=10u $ rail to vdda - vt while the logic is still below its threshold
XGP pb en lob ck vdda vss bst_nand3 wn=3u wp=2u $ drives cap b's phase and XGP2
XGP2 pa pb vdda vss bst_inv wn=2u wp=4u $ drives cap a's phase

* pump: cap a kicks while clk_b is high, cap b while it is low
* A kick turns the charge switch off, then the transfer switch on, then lifts the bottom plate.
* Its end turns the transfer switch off, then the charge switch on, then lowers the bottom plate.
* One switch always holds the top plate, which stays near vdda or vbst.
XPUA na pa vbst vdda vss bst_phase
XPUB nb pb vbst vdda vss bst_phase

* decoupling
* A pmos in its own n-well, gate at vss: 12.3 fF/um2 against 1.5 for cap_cmim, with about a sixth
* of an nmos gate's leakage at 1.25 V.
XDC vbst vss vbst vbst sg13_lv_pmos w=10u l=2u m=160 as=3.4p ad=3.4p ps=20.68u pd=20.68u $ 160 x 10/2: 40 pF holds a frame of the drivers' gate charge within 50 mV

* estimated wire loads
XWF vfb vss cparasitic c=2f
XWD vdfb vss cparasitic c=2f
.ends boost
