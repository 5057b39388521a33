# Sequencer: Verilator internal fault on the table function

`verilator --lint-only -Wall rtl/sar_table.sv rtl/sar_sequencer.sv`, with the Verilator 5.046 on
PATH, stopped with "%Error: Verilator internal fault, sorry" and no location. A 5.032 debug build
(`--debug`) ran the same sources clean.

One-line top modules narrowed it to a non-constant call of `cand_vec`, whose loop over the four
outcomes called `states(...)` with the loop variable cast to two bits. Constant calls and a single
`states` call were fine.

`cand_vec` now calls `states` four times with literal outcomes (2'd0 to 2'd3) into an array and
loops only over the bit copies. Lint is clean with -Wall, and the Icarus results did not change
(tb_table and tb_sequencer pass).
