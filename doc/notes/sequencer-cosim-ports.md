# Sequencer: d_cosim port vectors and an ngspice crash on a wide bridge

A wrapper with one 154-bit output did not build under `ngspice vlnggen`. The C++ build stopped with
"outputs.h: macro "VL_DATA" passed 5 arguments, but takes just 4", because Verilator declares a
port wider than 64 bits with VL_OUTW, which takes five arguments. A 40-bit port builds, but the shim
tests each bit with `1 << i` on an int, which is wrong past bit 30. rtl/sar_cosim.sv therefore has
one input vector and five 31-bit outputs of one C type. vlnggen keeps the declaration order within
a type (five 31-bit ports named out of alphabetical order came out in declaration order), and the
`rtl` rule compares inputs.h and outputs.h with the expected order, so that a change fails the
build rather than scrambling nodes.

vlnggen names its output after a `.v` argument, and with only `.sv` sources the name is empty, so
it writes `.so` and `_obj_dir/`. The rule copies `.so` to build/rtl/sar_cosim.so.

ngspice-45 crashed with a segmentation fault in calloc while reading a deck that had one dac_bridge
of 144 inputs and outputs (the first version of tests/rtl/cosim_seq.sp). Dropping bridges one at a
time showed that a 10-wide dac_bridge and the 155-output d_cosim instance were fine.
rtl/sar_seq.sp has one dac_bridge per element, eight candidate bits each.

In a .control block `let x = (a > b)` is read as a redirect ("ambiguous output redirect") and the
result is empty, so the deck uses `gt`, `lt`, `eq` and `and`. The make rule fails on any "error" in
the log and needs `cosim_pass = 1`, so an empty result fails the test.
