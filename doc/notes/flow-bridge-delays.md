# Flow: bridge delays from the routed sequencer

rtl/sar_seq.sp now carries the routed sequencer's delays. flow/sta.tcl reports, at the slow,
typical and fast Liberty with the flow's parasitics and without derates, the delay of the port
buffers of k1, k0 and clk_s, and the arrival and 20 to 80 % transition of every output after
clk_b's rise at its pin. For the candidates the latch's D to Q arcs and dec's launches are cut,
so that the report shows the latch opening, as the zero-delay sequencer sees it.
flow/bridge_delays.py turns the reports into the deck's numbers: one input delay for both
edges, each d_buffer as the mean output arrival less the input bridge, the 1 ps of the d_cosim
instance and half the output ramp, and the ramp as the transition divided by 0.6.

| parameter (ps) | Liberty estimate, 1.08 / 1.2 / 1.32 V | routed, 1.08 / 1.2 / 1.32 V |
|---|---|---|
| input bridge, rise | 176.7 / 115.3 / 78.1 | 164.4 / 104.6 / 71.0 |
| input bridge, fall | 168.3 / 107.9 / 74.3 | 164.4 / 104.6 / 71.0 |
| flip-flop outputs, rise | 294.7 / 199.5 / 138.4 | 441.5 / 281.6 / 191.2 |
| flip-flop outputs, fall | 288.9 / 194.8 / 136.2 | 440.3 / 280.4 / 191.6 |
| candidates, rise | 515.2 / 354.7 / 251.2 | 1237.8 / 795.5 / 540.4 |
| candidates, fall | 546.4 / 375.1 / 264.6 | 1248.4 / 800.0 / 546.8 |
| flip-flop output ramp, rise | 266.8 / 172.2 / 111.0 | 149.3 / 96.4 / 62.5 |
| flip-flop output ramp, fall | 216.8 / 131.7 / 90.3 | 125.9 / 77.2 / 52.4 |
| candidate ramp, rise | 265.0 / 171.3 / 110.5 | 111.6 / 72.5 / 48.1 |
| candidate ramp, fall | 215.3 / 130.8 / 89.5 | 98.8 / 62.1 / 42.5 |

The routed numbers are from the fourth run of flow/run.sh, and `flow/bridge_delays.py --check`
finds the deck equal to a later run from a copy of the project with an empty HOME. The candidates' delays spread over
208, 134 and 85 ps between ports and edges at the three supplies, and the flip-flop outputs'
over 79, 49 and 30 ps, so each d_buffer carries the mean. The candidates come later than the
Liberty estimate because the latch enable passes an inverter, the nand2 with the synchronised
reset and four levels of clock buffers for 119 latches, about 0.89 ns at the slow corner. The
ramps are shorter because the flow puts a port buffer, mostly a buf_8, before every output.

The first deck written this way failed `make rtl-test` at 1.08 V (code 127 for 77): the port
buffers fall 28 ps slower than they rise, and that moved a falling k1 past dec's rise, which the
d_cosim test places 20 ps after the outcome. The input bridge now carries the mean of both
edges, so it keeps the lead that phase_gen gives k1 and k0 over dec. With the routed numbers the
test's candidates settle 1.47, 0.95 and 0.65 ns after clk_b rises at 1.08, 1.2 and 1.32 V,
against 0.84, 0.57 and 0.40 ns with the Liberty estimate. At 1.08 V that is 0.43 ns after the
next firing, before the earliest outcome line at 0.78 ns.

## The candidates after dec

The deck first delayed every candidate from clk_b's rise, through the latch opening, behind a
zero-delay sequencer, so a late decision's candidates passed the open latch at once
(doc/notes/sequencer-late-candidates.md). flow/sta.tcl now also reports, for a rising and a
falling candidate, dec's pin to the latest candidate latch input and dec's pin to the latest
candidate pin (the latch input, the latch's D to Q arc and the path to its port). The d_cosim
instance holds two copies of the RTL: the frame copy as before, and a candidate copy whose
clk_s, clk_b and rst_n come through seq_clk and whose dec, k1 and k0 come through seq_dec.

| parameter (ps) | routed, 1.08 / 1.2 / 1.32 V (flow/run.sh, same routed design as above) |
|---|---|
| seq_dec: dec's pin to the latest latch input | 1461.5 / 928.4 / 617.0 |
| seq_cand rise: on to the latest rising pin, less the instance's 50 ps and half the ramp | 427.7 / 262.8 / 163.8 |
| seq_cand fall | 374.2 / 211.9 / 125.1 |
| seq_clk: the latch enable, so that the candidates' mean arrival after clk_b's rise is the report's | 957.5 / 615.9 / 421.2 |

dec's pin to the latest candidate pin is then 1995.0 / 1277.5 / 854.8 ps for a rise and 1935.1 /
1221.4 / 813.4 ps for a fall. seq_clk carries one delay for both edges, so the latch closes as
late after clk_b's fall as it opens after its rise. Two d_cosim instances of one build share its
state and crashed ngspice (a segmentation fault in `make rtl-cosim`), and so did two copies of the
build, so both copies sit in one instance (rtl/sar_cosim.sv).

## The d_cosim instance's own delay

The instance's delay went from 1 ps to 50 ps, and flow/bridge_delays.py takes the 49 ps off every
output buffer, so every output still reaches its pin when the timing reports say (the flip-flop
outputs' buffers above are now 392.5 / 232.6 / 142.2 ps for a rise). With 1 ps, an output that the
sequencer made inside an analog step that had already passed it made the instance cut the step
back to a third of its delay after the output. The slice benches then stopped on a time step too
small now and then: function at ss_hot at 261.6 ns and sine at ff_hot at 397 ns (TMAX 100 ps), and
sine at ff_hot at 559.6 ns with TMAX 90 ps in a CI run of 222ce2d. With 50 ps an output made up to
50 ps before the step's end needs no cut.

## Without the candidate latch

The candidates are now flip-flops on dec (doc/notes/sequencer-late-candidates.md), so the deck
has one copy of the sequencer again (rtl/sar_cosim.sv) and flow/sta.tcl reports each candidate's
arrival after dec's rise at its pin, with the earliest candidate after dec as a line of its own.
flow/bridge_delays.py gives every candidate the latest pin's delay of each edge, less its input
bridge, the instance's 100 ps and half the ramp (seq_cand), and dec, k1 and k0 an input bridge of
their own (seq_dec), 400 ps longer at typical (doc/notes/sequencer-cosim-lost-output.md).

| parameter (ps), sixth run of flow/run.sh | 1.08 / 1.2 / 1.32 V |
|---|---|
| dec's pin to the latest candidate pin, rise | 1180.3 / 761.0 / 511.1 |
| dec's pin to the earliest candidate pin | 902.5 / 569.1 / 379.7 |
| seq_dec | 147.6 / 493.9 / 64.0 |
| seq_cand, rise | 890.7 / 139.6 / 328.4 |

