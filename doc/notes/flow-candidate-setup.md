# Flow: negative setup slack on the candidates and on k1 and k0

The specification's flow rows ask for no negative slack at the slow and fast corners with a 5%
derate. The routed sequencer misses setup on two kinds of path, and the row stays unmet after
five recorded attempts. Its best figure is -0.581 ns (`flow/run.sh`, third run, slow Liberty),
and the configuration kept is the fourth run's at -0.650 ns, whose only failing paths are the
candidates at the slow corner.

## Candidates after a late decision

A 1 mV decision at ss_cold raises dec 1.437 ns after clk_b's fall, and a 700 mV decision in the
next cycle raises its first outcome line 0.784 ns after the next fall (doc/notes/flow-port-timing.md).
The new candidates must therefore pass from dec's pin to the drivers in 1.43 ns, through the open
latch. In the fourth run at the slow Liberty the worst candidate pin is 2.08 ns after dec's pin
with the derate. The latest latch input is 1.53 ns after it: dec's tree 0.57 ns, CLK to Q of a
precomputed-candidate register (pre0 to pre3) 0.33 ns, and a buffer, two mux2 and a nand2
0.64 ns, which is 67 ps after that latch closes. The latch's D to Q adds 0.41 ns and the port
buffer 0.18 ns. yosys merges equal bits of the pre registers and the
logic that they share, so one register can feed many candidate latches, and the flow buffers
that fan-out. The 36 k_sel copies keep the select side free of such a tree, but the data side
has one. Without derates the same path takes at most 2.00, 1.28 and 0.85 ns from dec's pin to
the candidate pin at the slow, typical and fast Liberty.

## k1 and k0 into the capture registers

k1 and k0 settle only 216 ps (ss) and 90 ps (ff_hot) before dec rises, because phase_gen places
dec two gates after them. The flow fans each of them out to 37 flip-flops through the port buffer
and two more buffer levels (0.46 ns at the slow corner in the third run), while dec reached the
same flip-flops through a two-level tree (0.41 ns), and the flip-flop's setup time is 0.07 to
0.18 ns. The race is met in the fourth run only because dec's tree grew by a level.

## Attempts

| run | change | worst setup slack (ns), slow / typical / fast |
|---|---|---|
| first | stock clock tree, first constraints | -0.657 / -0.199 / -0.002 |
| second | k1 and k0 lead from fast in the flow's own session, `-delay_buffer_derate 0` | -0.651 / -0.184 / -0.023 |
| third | `-no_insertion_delay` (no delay buffers in clk_b's tree) | -0.581 / -0.050 / -0.037 |
| fourth | 75 um between clock buffers, so that dec's root drives 8 branches, not 16 | -0.650 / 0 / 0 |
| fifth | the pre registers kept like k_sel (`(* keep *)` on their process) and no port buffers (DONT_BUFFER_PORTS) | -0.849 / 0 / 0 |

In the third run the candidates were at -0.565 ns at the slow corner, and k1 and k0 into the
k_sel flip-flops at -0.063, -0.050 and -0.037 ns, but dec's root buffer broke Liberty's fanout
limit. The fourth run's deeper dec tree brings k1 and k0 in with 23, 4 and 0.1 ps to spare, and
costs the candidates 80 ps. A run of `flow/run.sh` from a copy of the project with an empty HOME
gave the same figures as the run in the project.

The fifth run kept every pre register, so that no merged register fans out to the latches, and left the ports unbuffered. It made the worst slow path longer (-0.849 ns), because dec's tree then reaches about 650 flip-flops, and the sequencer's power grew from 12.2 to 29.0 mW, so it was not kept.

The levers left are outside the flow: copies of the pre registers kept like k_sel, so that no
shared gate fans out to the latches, a capture latch instead of the capture flip-flop, and a
longer lead of k1 and k0 over dec in phase_gen.

## What the timer does not check

OpenSTA propagates no early arrival through a latch's D to Q arc. The hold case of a late
decision, whose candidates pass the open latch while its own outcome line is still high, is
therefore not in the flow's hold figure. At the slow Liberty the late path from dec's pin to a
candidate pin takes 1.78 ns on average without derates, against an outcome line that ends at most
0.69 ns after dec rises, but the shortest such path was not computed. The capture bench measures
this case on transistors (cand_hold_ps).

## With the candidates registered on dec

The candidate latch and the precomputed-candidate registers are gone: the 144 candidates are
flip-flops on dec behind a 4:1 choice on k1 and k0, and phase_gen ends the outcome lines' write
window a few gates after the decision and delays dec by seven inverters
(doc/notes/sequencer-late-candidates.md). The sixth run of `flow/run.sh` (with the transistor-side
times measured again, doc/notes/flow-port-timing.md) gives -0.061 ns at the slow Liberty with the
derate, on the candidate pins after a 1 mV decision followed by a 700 mV one: dec's tree 0.41 ns,
a candidate flip-flop's CLK to Q 0.30 ns and the port buffer, 1.18 ns from dec's pin without the
derate against 1.18 ns allowed. k1 and k0 reach the candidate flip-flops with 36 ps to spare, the
code register's load with 50 ps, and hold is met at every corner (0.033 ns at the slow Liberty).
Typical and fast meet setup (0.027 and 0.038 ns).

| run | change | worst setup slack (ns), slow / typical / fast |
|---|---|---|
| sixth | candidates registered on dec, no latch, dec seven inverters after decb | -0.061 / 0.027 / 0.038 |
| seventh | rdy and phase_gen's wait for it; dec from capb and the decode through four inverters; ran's enable from a negedge flip-flop | -0.029 / -0.012 / -0.010 |
| eighth | dec 0.07 ns later at the slow corners (a 3 um nor2 stack, a 0.75/1.5 um last inverter) | -0.104 / 0.010 / 0.001 |

## With the capture waiting for rdy

The seventh run (doc/notes/phase_gen-late-candidates-window.md, transistor side in
doc/notes/flow-port-timing.md) meets the candidate pins against the next earliest outcome line
(+0.063 ns at the slow Liberty with the derate, 1.11 ns from dec's pin to the latest pin) and
misses on k1 and k0 into the candidate flip-flops, which lead dec by 0.41 ns at the slow corners
and 0.17 ns at ff_hot with 700 mV decisions: -0.029 ns at the slow Liberty, -0.010 ns at the fast.
The eighth made dec later to lead them by 0.48 ns, and the miss moved to the candidate pins
(-0.104 ns) and to the stage-to-candidate path (-0.023 ns), with k0 still 0.006 ns short; it was
not kept. A candidate pin that comes late now delays its move and no longer makes a wrong one,
since the next capture waits for rdy.
