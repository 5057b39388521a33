# boost: the regulation comparator moved from vcm to vref

## Seen

The first cut divided vbst by 2.5 and compared it with vcm (0.5 V) in a pmos-input StrongARM,
because an nmos input pair has only 0.5 V of gate drive there. A scratch comparator deck with the
corner's header (the cell alone, clocked by clk_b, one input 6 mV or 20 mV above the other) gave at
ss_cold:

| input pair | common mode | 6 mV | 20 mV |
|---|---|---|---|
| pmos 4/0.25 um | 0.5 V | no decision within the 1.04 ns half period | 1.04 ns |
| nmos 1/0.26 um | 1.0 V | 0.86 ns | 0.59 ns |

At 0.5 V the input pair has about 0.55 V of gate drive at 1.08 V and -40 C, so the integration
is slow and the latch starts from a small imbalance. A decision that is not reached within the
half period leaves the SR latch on the previous one, which widens the regulation band.

## Fix

The divider now gives vfb = 0.82 vbst, which an nmos StrongARM compares with vref (1.0 V). vref
is as quiet as vcm at the falls of clk_b, when the DACs have settled. The comparator's offset
reaches the rail multiplied by 1.22 instead of 2.5. The port list is therefore
`boost vbst clk_b vref vdda vss`.
