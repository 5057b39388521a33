# Candidate timing after the capture moved to the outcome line

The first circuit captured the decisions on sel's fall, after clk_b had risen, and its candidates
reached the drivers 1.41 ns after clk_b rose at 1.08 V, after the next firing. The capture now
happens on dec, which phase_gen raises when any outcome line has risen, and the candidates pass
one 4:1 mux and a latch. Three attempts at the latch's timing were made with the capture bench
(`signoff sim signoff/rovlane_sar.toml capture --corner C`, schematic, old comparator cell).

1. Latch open while clk_b is high. The outcome lines fell 570 ps after clk_b rose at tt, because
   they follow the comparators' own reset (the strobe falls about 380 ps after clk_b rises), and
   the latch passed new candidates 557 ps after clk_b rose (buf_1, a buf_16 clock tree and
   dlhq GATE->Q). cand_hold_ps was -43 ps at tt, so a driver could take the next cycle's state.
2. The decode gated by clkc_m, so that the outcome lines fall one gate after clk_b rises. The
   three-high nmos stacks slowed the decode from 90 to 157 ps at tt, and the bench's operating
   point no longer converged with the comparators in reset. Not kept.
3. Latch open while clk_b is high and dec is low. dec falls four gates after the outcome lines,
   so the latch cannot open under a raised line whatever the comparators' reset takes:
   cand_hold_ps 737 ps at tt, 1127 ss_cold, 1123 ss_hot, 512 ff_hot. The setup side is the open
   item: a 1 mV decision's candidates (dec at 757 ps after the firing at tt, 1270 ps at ss_cold)
   still pass the capture flip-flop, a buf_16 fan-out to 144 mux selects, the mux4 and the latch,
   and must reach the drivers before the next firing's fastest outcome line. cand_margin_ps is
   197 ps at tt, -225 ps at ss_cold and -228 ps at ss_hot.

The slow figures use the slow_1p08V_125C library for the logic, which is slower than the logic at
-40 C. The levers left are the comparator's decision time at 1 mV, a shorter path from k1 and k0
to the mux select (a transparent latch instead of the capture flip-flop, which would also remove
the three delay stages on dec from the path), duplicated capture flops instead of the buf_16
fan-out, and the capture of the next state one decision earlier. The rows cand_setup and
cand_hold stay in signoff/pending until they hold. The zero-delay sequencer in the slice benches
passes the candidates at the latch's opening, which is optimistic by the negative margin, so the
slice benches alone do not show this.
