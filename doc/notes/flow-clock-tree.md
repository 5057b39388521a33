# Flow: delay buffers in clk_b's tree

clk_b reaches 22 flip-flops directly and 119 candidate latches through the latch enable's gate
(an inverter and a nand2 with the synchronised reset). The tree builder balanced the two
branches and put 18 delay buffers, about 0.8 ns at the slow corner, in front of the
flip-flops. In the first complete run the synchronised reset then reached the latch enable's
gate 0.57 ns after clk_b's fall (clock gating check), and the capture registers' clear missed
its recovery check against dec by 26 ps (slow Liberty, flow/sta.tcl).

Nothing in the sequencer needs that balance, because the flip-flops and the latches exchange
data only across half periods. `-delay_buffer_derate 0` did not remove the delay buffers (second
run, 18 again, gating check -0.34 ns and recovery -0.15 ns). `-no_insertion_delay` turns the
balancing off, and in the third run the gating check has 0.159 ns and the recovery check
0.236 ns of slack at the slow corner.

With 100 um between buffers, dec's root buffer drove 16 branches against Liberty's fanout limit
of 8 (third run). At 75 um it drives 8 and every clock net meets the limit, but dec's tree grew
from two to three levels, about 0.1 ns more at the slow corner (fourth run).
