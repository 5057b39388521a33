# Sequencer: start-up lost a frame when reset was released in slot 4 or 5

Seen: tests/rtl/tb_sequencer.sv, case 1 (reset released at each of the six clk_b phases of clk_s):
"reset at phase 3: first strobe after 3 sampling periods", same for phase 4 (releases in slot 4 and
slot 5); the other four phases gave the first strobe within 2 periods. The start-up row allows 2.

Cause: every flip-flop, including the ones that register clk_s on clk_b's falling edges, was released
by the two-flop reset synchroniser on clk_b's rising edges. Released in slot 4 or 5, the falling edge
in slot 0 that sees clk_s's rise came while they were still in reset (or the sampler had no low
sample yet), so the frame was found one period late.

Fix (rtl/sar_sequencer.sv): the clk_s sampler and a mod-6 slot counter live on clk_b's falling edges
and are released straight by rst_n; the rising-edge logic (released through the synchroniser) takes
the slot from that counter. The asynchronous release is safe: the sampler resets high, so a rise
needs a genuine low-then-high pair of samples; the lock bit resets low with D = 0 until such a rise;
a counter value left odd by a release mid-edge is replaced at that rise. After the fix all six
phases give the first valid strobe within 2 sampling periods, and no strobe comes before a whole
aligned conversion.
