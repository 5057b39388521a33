# Sequencer: choice of the element table

`make rtl-test` runs tests/rtl/tb_table.sv in Icarus, which writes build/rtl/sar_table_dump.txt
from rtl/sar_table.sv, and model/charge_count.py then counts the charge drawn from vref per
conversion. The count is on ideal capacitors with no top-plate parasitic, vref = 1 V and 64 Cu per
DAC side, over all 128 codes.

| table | average vref charge per conversion | largest code |
|---|---|---|
| TABLE_PLAIN, base-4, upper threshold never split | 24.98 Cu·V | |
| TABLE_SPLIT, upper threshold split wherever possible | 23.67 Cu·V | |
| TABLE_LEAST, split only where it keeps elements in place | 22.73 Cu·V | 27.48 Cu·V |
| least of any causal table (dynamic programme, at most one element with the sign, any position) | 22.73 Cu·V | |

Splitting the upper threshold wherever it can (TABLE_SPLIT) drew 23.67 Cu·V, 0.94 more than the
optimum. After decision 3 a split that does not reuse the element already switched against the
sign costs a flip of that element and a new one. TABLE_LEAST therefore splits after decision 2
when its quarter is at most 2, and after decision 3 only when the split keeps the upper DAC's
previous elements in place. charge_count.py fails the build if TABLE_LEAST is not the least of the
three or misses the optimum. The element with the sign is the last of its segment (22 or 32), so
the elements against the sign, filled from the first, never have to flip it.

The charge does not depend on where the input lies inside a code, because the top plate moves by
the same step for every input, so one count per code is exact on ideal parts. The conventional
sequence belongs to the real-number model and was not counted here.

With a top-plate parasitic of 5.12 Cu (8% of 64 Cu, equal on p and n) the same table converts
exactly as the scaled arithmetic floor(x (64 + Cp) / 64) predicts. 114 of the 128 code-centre
inputs then convert off, the worst by 5 codes (code 5 and its mirror, code 122). That gain error
is what the full-scale compensation removes (doc/design.md, Full-scale compensation).
