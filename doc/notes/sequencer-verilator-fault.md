# Sequencer: Verilator internal fault on the table function

Seen: `verilator --lint-only -Wall rtl/sar_table.sv rtl/sar_sequencer.sv` (Verilator 5.046, the one
on PATH) stopped with "%Error: Verilator internal fault, sorry" and no location. The debug binary
(`--debug`, a 5.032 build) ran the same sources clean.

Cause (narrowed with one-line top modules): a non-constant call of `cand_vec`, whose loop over the
four outcomes called `states(...)` with the loop variable cast to two bits; constant calls and a
single `states` call were fine.

Fix: `cand_vec` calls `states` four times with literal outcomes (2'd0 .. 2'd3) into an array, then
loops only over bit copies. Lint is clean with -Wall; Icarus results unchanged (tb_table,
tb_sequencer pass).
