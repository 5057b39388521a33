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
   so the latch could not open under a raised line whatever the comparators' reset took:
   cand_hold_ps 737 ps at tt, 1127 ss_cold, 1123 ss_hot, 512 ff_hot. The setup side is the open
   item: a 1 mV decision's candidates (dec at 757 ps after the firing at tt, 1270 ps at ss_cold)
   still pass the capture flip-flop, a buf_16 fan-out to 144 mux selects, the mux4 and the latch,
   and must reach the drivers before the next firing's fastest outcome line. cand_margin_ps is
   197 ps at tt, -225 ps at ss_cold and -228 ps at ss_hot.

That third latch passed the function bench at every corner on the extracted array, but its sine
at ss_cold fell to 30.4 dB (doc/notes/slice-revision-ss_cold.md): the candidates that wait for
dec's fall came after a fast next decision had already taken the old ones. Two more attempts:

4. The outcome lines ended by a nor2 on the inverted comparator clock, their complements from an
   inverter, and the latch open while clk_b is high (hold 91 ps at tt, 50 ps at ff_hot). The
   driver bench then missed decision 1 at ss_cold and ss_hot (an S3 element not written, 175 to
   350 uA from vref to vss), and a variant with two more delay stages lost the bench's operating
   point. Not kept.
5. The latch open while clk_b is high with the first decode, and dec two gates after k1 and k0
   instead of four, so that the capture edge comes before clk_b rises at ss_cold for all but the
   slowest decisions. Kept: the function bench converts every code-centre input at every corner,
   cand_hold_ps is 66 ps at tt, 134 ss_cold, 108 ss_hot and 17 ff_hot, and cand_margin_ps 701 ps
   at tt, -82 ss_cold, -45 ss_hot and 1082 ff_hot.

The slow figures use the slow_1p08V_125C library for the logic, which is slower than the logic at
-40 C. The levers left are the comparator's decision time at 1 mV, a shorter path from k1 and k0
to the mux select (a transparent latch instead of the capture flip-flop), duplicated capture flops
instead of the buf_16 fan-out, and the capture of the next state one decision earlier. The row
cand_setup stays in signoff/pending until it holds, and cand_hold's 17 ps at ff_hot is thin. The
zero-delay sequencer in the slice benches passes the candidates as soon as the latch is open, which
is optimistic by the negative margin, so the slice benches alone do not show it.
