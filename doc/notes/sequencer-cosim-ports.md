# Sequencer: d_cosim port vectors and an ngspice crash on a wide bridge

1. One output vector does not build. A wrapper with one 154-bit output (`ngspice vlnggen`) failed in
   the C++ build: `outputs.h: macro "VL_DATA" passed 5 arguments, but takes just 4` (Verilator
   declares a port wider than 64 bits with VL_OUTW, five arguments). A 40-bit port builds, but the
   shim tests each bit with `1 << i` on an int, which is wrong past bit 30. Fix: rtl/sar_cosim.sv has
   one 7-bit input and five 31-bit outputs of one C type; vlnggen keeps declaration order within a
   type (checked: five 31-bit ports named out of alphabetical order came out in declaration order),
   and the `rtl` rule diffs inputs.h and outputs.h against the expected order, so a change fails the
   build instead of scrambling nodes.
2. vlnggen names its output after a `.v` argument; with only `.sv` sources the name is empty: it
   writes `.so` and `_obj_dir/`. The rule copies `.so` to build/rtl/sar_cosim.so.
3. ngspice-45 crashed (segmentation fault in calloc, while reading the netlist) on a deck with one
   dac_bridge instance of 144 inputs and outputs (tests/rtl/cosim_seq.sp, first version). Found by
   dropping bridges one at a time: the 10-wide dac_bridge and the 155-output d_cosim instance were
   fine. Fix: rtl/sar_seq.sp has one dac_bridge per element (8 candidate bits each).
4. In a .control block `let x = (a > b)` is read as a redirect ("ambiguous output redirect") and the
   result is empty; use `gt`, `lt`, `eq`, `and`. The make rule fails on any "error" in the log and
   needs `cosim_pass = 1`, so an empty result fails the test.
