# boost: the pump's top plate over vbst during a kick

## Seen

While a bottom plate rises, the kick current flows through the transfer switch, and the top
plate rises above vbst by that current times the switch's resistance. The switch's gate is at
vss, so its gate-source voltage is vbst plus that overshoot. With a 4/8 um final driver on the
bottom plate, scratch runs of the bench's deck with the corner's header gave a largest
gate-source or gate-drain voltage of 1.331 V at tt and 1.322 V at ss_cold, both during start-up, when the rail
is near its top and the packets are largest (top plate 1.332 V with vbst at 1.266 V, tt).

## Attempts

1. Transfer gate pulled down by a pmos, so that it stops about a pmos threshold above vss: the
   stress fell to 0.85 V, but the switch was too weak at ss_cold, the gate rose with the top
   plate through its own capacitance, and the top plate reached 1.53 V.
2. Transfer gate pulled down through an nmos diode: at ss_cold the gate never fell below 1.08 V,
   the transfer switch stayed off and the top plate reached 1.8 V.
3. A 3/6 um final driver, so that the bottom plate rises more slowly and the overshoot is
   smaller, with the gate pulled to vss. This is kept: 1.3145 V at tt, 1.3007 V at ss_cold and
   1.3000 V at ss_hot (`signoff sim signoff/rovlane_sar.toml boost --corner C`, schematic, with
   the 24 pF decoupling). At ff_hot the largest is 1.3201 V, a charge switch with its gate at vss
   and its top plate at vdda while its cap recharges.

The set point also moved from 1.25 to 1.22 V, which lowers the rail's peak by about 10 mV.
