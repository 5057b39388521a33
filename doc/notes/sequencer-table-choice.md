# Sequencer: choice of the element table (vref charge)

What was run: `make rtl-test` (tests/rtl/tb_table.sv in Icarus writes build/rtl/sar_table_dump.txt
from rtl/sar_table.sv; model/charge_count.py counts the charge drawn from vref per conversion on
ideal capacitors, Cp = 0, vref = 1 V, 64 Cu per DAC side, every one of the 128 codes).

| table (rtl/sar_table.sv) | average vref charge per conversion | largest code |
|---|---|---|
| TABLE_PLAIN: base-4, upper threshold never split | 24.98 Cu·V | |
| TABLE_SPLIT: upper threshold split wherever possible | 23.67 Cu·V | |
| TABLE_LEAST: split only where it keeps elements in place (the sequencer's) | 22.73 Cu·V | 27.48 Cu·V |
| optimum of any causal table (dynamic programme, ≤ 1 element with the sign, any position) | 22.73 Cu·V | |

Seen: the architecture's wording ("the quarter split of the upper threshold is made by one element
of the next segment switched with the sign, where it saves charge") taken as "split wherever it can"
(TABLE_SPLIT) draws 23.67 Cu·V, 0.94 more than the optimum. Cause: after decision 3 a split that
does not reuse the element already switched against the sign costs a flip of that element plus a
new one. Fix: TABLE_LEAST splits after decision 2 when q1 <= 2, and after decision 3 only when the
split keeps the upper DAC's previous elements in place (q1 <= 2 and q2 = 3, or q1 = 3 and q2 <= 2).
charge_count.py fails the build if TABLE_LEAST is not the least of the three or misses the
optimum. The element with the sign is the last of its segment (22 or 32), so that the thermometer
of elements against the sign never has to flip it.

The charge does not depend on where the input sits inside a code (the top plate moves by the same
step for every input), so one count per code is exact on ideal parts. The conventional sequence
(57 Cu·V in Architecture §4) belongs to the real-number model and was not counted here.

Cp: with Cp = 5.12 Cu (8 % of 64 Cu, equal on p and n) the same table converts exactly as the
scaled arithmetic floor(x (64 + Cp) / 64) predicts; 114 of 128 code-centre inputs convert off,
the worst by 5 codes (code 5 and its mirror code 122): the gain error of finding R2, which the
analog side has to remove (Architecture §5).
