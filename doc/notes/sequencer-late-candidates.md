# Sequencer: a late decision's candidates miss the candidate latch at the slow corners

## Fault

rtl/sar_seq.sp delayed every candidate from clk_b's rise only, behind a zero-delay sequencer, so
a late capture passed the open latch at once. In the routed design the candidates take 1.46 ns
from dec's pin to the latest latch input and 2.0 ns to the latest candidate pin at the slow
Liberty (1.28 and 0.85 ns to the pin at typical and fast), and the latch closes 0.96 ns after
clk_b's fall. A decision whose dec comes late enough therefore leaves the latch closed on the
previous decision's candidates: the next decision decides right but moves the DACs to states
for the wrong thresholds, and the rest of the conversion follows them.

## Bench

For this bench the deck ran two copies of the sequencer in its d_cosim instance (doc/notes/flow-bridge-delays.md); since the fix it runs one again.
The function bench ends in eight levels, -1.0, -0.2, +0.2 and +1.0 mV about the MSB threshold and
about decision 2's threshold between codes 47 and 48 (-0.2522 V), judged by bad_codes only
(`signoff sim signoff/rovlane_sar.toml function --corner C`, schematic blocks, extracted array):

| corner | -1.0 | -0.2 | +0.2 | +1.0 mV about 0 | the four about -0.2522 V | bad_codes | settle_err_mv |
|---|---|---|---|---|---|---|---|
| ss_cold | 64 | 51 | 76 | 64 | 47 47 47 47 | 2 | 5.05 |
| ss_hot | 64 | 63 | 76 | 64 | 47 47 47 47 | 1 | 1.42 |

With the earlier deck (candidates from clk_b's rise) the same levels gave bad_codes 0 at ss_hot.
The decision-2 levels did not come late enough to fail. At ss_cold the settle row fails on code
centres too: with the routed path most candidates reach the drivers only after the next outcome
line has risen, and the drivers follow them late.

## Cause and what a cure needs

At the slow Liberty dec rises 1.04 to 1.44 ns after clk_b's fall (fastest and 1 mV decisions), so
even an ordinary decision's candidates reach the drivers 0.2 to 0.6 ns after the next decision's
earliest outcome line (0.78 ns after the next fall); the drivers follow them only while that
outcome line is high, until the comparators reset after clk_b's rise. A late decision's
candidates come after that. Closing the latch later gains little, since the outcome line then
ends first, and waiting costs the remaining decisions their settling, which the slow corners'
bit cycle (1.95 of 2.08 ns budgeted) does not have. The cure has to shorten the path from dec
to the candidate pins by about 0.6 ns at the slow Liberty (the capture, the pre registers and the
multiplexer take 1.46 ns of it), or let the decisions after a late one wait with the conversion
still ending before tracking.

## Fix

No latch holds the candidates any more, and nothing but dec's clock tree, a flip-flop and the port
buffer lies between dec and a candidate pin.

- phase_gen: each outcome line pair (s_k, sb_k) is the drivers' write window. sb_k's gate has a
  third series nmos on wcb, which falls two gates after decb, and s_k follows sb_k through one
  inverter, so the lines end 0.6 to 0.7 ns after they rose at the slow corners (0.26 to 0.30 ns at
  ff_hot) whatever the comparators still hold, at most 0.14 ns after dec. The decode's first
  outcome line is where it was (doc/notes/flow-port-timing.md).
- The sequencer registers the 144 candidates on dec. Each flip-flop takes, through a 4:1 choice on
  k1 and k0, one of four values that the decision's number (one-hot) and the sign held from
  decision 1 settled one capture earlier.
- dec follows decb through seven inverters, so that k1 and k0 lead it by 0.49 ns at the slow
  corners (0.22 ns at ff_hot) and pass that choice before dec's tree clocks the flip-flops.
- flow/sar_sequencer.sdc checks the earliest candidate against the window's close (line_close)
  instead of the latch opening against the line's end.

Routed (`flow/run.sh`, slow / typical / fast Liberty, no derate): dec's pin to the latest
candidate pin 1.18 / 0.76 / 0.51 ns (2.0 / 1.28 / 0.85 before), to the earliest 0.90 / 0.57 /
0.38 ns. With the 5% derate the candidates miss the 700 mV case by 61 ps at the slow Liberty and
k1 and k0 reach the flip-flops with 36 ps to spare. The sequencer's power at typical is 3.26 mW
(was 12.2 with the latch bank and its clock tree, 5.5 in attempt 2). Capture bench with these
paths (schematic): cand_margin_ps 115 ss_cold, 160 ss_hot, 871 tt, 1267 ff_hot against the bench's
52 mV next decision, cand_hold_ps at least 325 ps (ff_hot). Function bench in the CI run of
324a7e5 (schematic blocks, extracted array): bad_codes 0 at tt, ss_cold, ss_hot and ff_hot with
the eight levels within 1 mV of a threshold, settle_err_mv 0.35 / 0.70 / 0.68 / 0.23; sine 42.84 /
42.34 / 42.35 dB at tt / ss_cold / ss_hot. phase_gen's power at tt rose from 0.48 to 0.59 mW.

## Attempts

| attempt | change | result |
|---|---|---|
| 1 | no registers of candidate vectors: the candidates as a function of 36 kept copies of the captured outcome and of the decision's number (3 bits), and of the sign held from decision 1 (flow/run.sh, slow Liberty, no derate) | dec's pin to the latest latch input 1.60 ns through the copies against 1.46 ns, and 1.91 ns through the sign's fan-out; dec's tree grew by 0.07 ns with 176 copies, and the flow left the candidate logic in nor2b_1 and nand3_1 cells. Not kept. |
| 2 | no candidate latch, phase_gen's write window; candidates from two banks of values (even and odd captures) that change only at the capture that leaves them, chosen by 36 kept copies of {bank, k1, k0} | dec's pin to the latest candidate pin 1.60 ns (slow Liberty): the synthesised choice took three gate levels after the copies. Not kept. |
| 3 | the candidates registered on dec | 1.28 ns to the latest pin, but k1 and k0 reached the flip-flops 0.31 ns late (slow, derate): phase_gen's dec then got four, then six more inverters (kept) |
| 4 | equal candidates kept as separate flip-flops | 1.04 ns to the latest pin, but dec's larger tree cost k1 and k0 0.12 ns and the hold at the slow Liberty went negative, and power rose to 7.5 mW. Not kept. |
