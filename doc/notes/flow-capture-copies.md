# Flow: the captured outcome's copies through synthesis

The sequencer keeps the captured outcome in 36 two-bit copies (k_sel), so that each copy drives
the selects of four candidate bits without a buffer tree. As the RTL stood, with `(* keep *)` on
the signal, yosys merged the 36 equal registers into one pair of flip-flops. A generic synthesis
(`read_slang` and `synth -flatten`) kept 42 flip-flops and 71 latches in all, and the candidate
logic hung on one k_sel pair. The keep on a signal only saves the wire, while the merge works on
the flip-flops.

The keep now sits on the `always_ff` process that writes k_sel. read_slang passes it to the
flip-flops, and yosys leaves kept cells unmerged. The same generic synthesis then keeps 72 k_sel
flip-flops (112 in all, 121 latches), and the flow's netlist after synthesis holds all 72. The
behaviour is unchanged: `make rtl-test` passes the element table, the sequencer's own test and
the d_cosim deck.

After place and route (`flow/run.sh`, third and fourth runs), 68 of the 72 remain and all 36 copies are
there. The flow's dead-logic removal takes bit 0 of copies 6, 14, 25 and 33, which drive nothing
in the synthesized netlist because those candidate bits never depend on k0. k_c is still merged
into copy 0, so copy 0 also drives the code and next-state logic. The placer's repair put a
buffer on part of the loads of 20 of the 68 flip-flops, so some select inputs see one buffer
after the capture. `sta/typ/copies.rpt` lists each copy's loads.
