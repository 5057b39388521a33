# Sequencer: start-up lost a frame when reset was released in slot 4 or 5

tests/rtl/tb_sequencer.sv releases reset at each of the six clk_b phases of clk_s. At phases 3 and
4, which release it in slots 4 and 5, the first strobe came after 3 sampling periods. The other
four phases gave the first strobe within 2 periods, which is what the start-up row allows.

Every flip-flop, including those that sample clk_s on clk_b's falling edges, was released by the
two-flop reset synchroniser on clk_b's rising edges. Released in slot 4 or 5, the falling edge in
slot 0 that sees clk_s rise came while they were still in reset, or before the sampler had a low
sample, so the frame was found one period late.

In rtl/sar_sequencer.sv the clk_s sampler and a mod-6 slot counter now run on clk_b's falling
edges and are released straight by rst_n, and the rising-edge logic, released through the
synchroniser, takes the slot from that counter. The asynchronous release is safe because the
sampler resets high, so a rise needs a real low sample followed by a high one. The lock bit resets
low and stays low until such a rise, and a counter value left odd by a release during an edge is
replaced at that rise. After the change all six phases gave the first valid strobe within 2
sampling periods, and no strobe came before a whole aligned conversion.
