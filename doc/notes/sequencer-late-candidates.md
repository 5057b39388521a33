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

The deck now runs two copies of the sequencer in its d_cosim instance (doc/notes/flow-bridge-delays.md).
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

## Attempts

| attempt | change | result |
|---|---|---|
| 1 | no registers of candidate vectors: the candidates as a function of 36 kept copies of the captured outcome and of the decision's number (3 bits), and of the sign held from decision 1 (flow/run.sh, slow Liberty, no derate) | dec's pin to the latest latch input 1.60 ns through the copies against 1.46 ns, and 1.91 ns through the sign's fan-out; dec's tree grew by 0.07 ns with 176 copies, and the flow left the candidate logic in nor2b_1 and nand3_1 cells. Not kept. |
