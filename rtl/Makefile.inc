# rtl/Makefile.inc: the sequencer's build and tests. Included by the top Makefile; run from the
# project root. Targets:
#   rtl       build/rtl/sar_cosim.so (ngspice vlnggen: Verilator, d_cosim shim)
#   rtl-test  lint (Verilator -Wall), the element table's exhaustive test and table dump (Icarus),
#             the vref charge count and its tests, the sequencer's self-checking test (Icarus),
#             and the d_cosim deck at vdd = 1.08, 1.2, 1.32 (plain ngspice, empty HOME)

RTL_BUILD := build/rtl
RTL_PKG   := rtl/sar_table.sv
RTL_SEQ   := $(RTL_PKG) rtl/sar_sequencer.sv
RTL_COSIM := $(RTL_SEQ) rtl/sar_cosim.sv
RTL_ROOT  := $(abspath .)

.PHONY: rtl rtl-test rtl-lint rtl-table rtl-charge rtl-seq rtl-cosim

rtl: $(RTL_BUILD)/sar_cosim.so

# vlnggen names its output after a .v argument; with only .sv sources the name is empty: it
# writes .so and _obj_dir/ in its working directory.
# It reorders ports: the check below fails the build if the port order that rtl/sar_seq.sp
# relies on ever changes.
$(RTL_BUILD)/sar_cosim.so: $(RTL_COSIM) rtl/Makefile.inc
	rm -rf $(RTL_BUILD)/vlng && mkdir -p $(RTL_BUILD)/vlng
	cd $(RTL_BUILD)/vlng && HOME=$$(mktemp -d) ngspice vlnggen -- --top-module sar_cosim \
	  $(addprefix $(RTL_ROOT)/,$(RTL_COSIM)) > vlnggen.log 2>&1 || (tail -20 vlnggen.log; false)
	test -f $(RTL_BUILD)/vlng/.so || (tail -20 $(RTL_BUILD)/vlng/vlnggen.log; false)
	printf 'VL_DATA(8,din,5,0)\n' > $(RTL_BUILD)/vlng/inputs.expected
	(printf 'VL_DATA(8,dout5,0,0)\n'; printf 'VL_DATA(,dout%s,30,0)\n' 0 1 2 3 4) > $(RTL_BUILD)/vlng/outputs.expected
	grep -v '^/\*' $(RTL_BUILD)/vlng/_obj_dir/inputs.h | diff - $(RTL_BUILD)/vlng/inputs.expected
	grep -v '^/\*' $(RTL_BUILD)/vlng/_obj_dir/outputs.h | diff - $(RTL_BUILD)/vlng/outputs.expected
	cp $(RTL_BUILD)/vlng/.so $@

rtl-lint:
	mkdir -p $(RTL_BUILD)/lint
	verilator --lint-only -Wall --Mdir $(RTL_BUILD)/lint --top-module sar_sequencer $(RTL_SEQ)
	verilator --lint-only -Wall --Mdir $(RTL_BUILD)/lint --top-module sar_cosim $(RTL_COSIM)

$(RTL_BUILD)/sar_table_dump.txt: $(RTL_PKG) tests/rtl/tb_table.sv
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $(RTL_BUILD)/tb_table $(RTL_PKG) tests/rtl/tb_table.sv
	vvp -n $(RTL_BUILD)/tb_table +dump=$(RTL_BUILD)/sar_table_dump.txt.tmp
	mv $(RTL_BUILD)/sar_table_dump.txt.tmp $@

rtl-table: $(RTL_BUILD)/sar_table_dump.txt

rtl-charge: $(RTL_BUILD)/sar_table_dump.txt
	python3 model/charge_count.py $(RTL_BUILD)/sar_table_dump.txt
	python3 tests/rtl/test_charge_count.py $(RTL_BUILD)/sar_table_dump.txt

rtl-seq:
	mkdir -p $(RTL_BUILD)
	iverilog -g2012 -o $(RTL_BUILD)/tb_sequencer $(RTL_SEQ) tests/rtl/tb_sequencer.sv
	vvp -n $(RTL_BUILD)/tb_sequencer

rtl-cosim: $(RTL_BUILD)/sar_cosim.so
	sed 's|\$$ROOT|$(RTL_ROOT)|g' rtl/sar_seq.sp > $(RTL_BUILD)/sar_seq_test.sp
	set -e; for v in 1.08 1.2 1.32; do \
	  sed "s/^\.param vdd = 1\.2$$/.param vdd = $$v/" tests/rtl/cosim_seq.sp > $(RTL_BUILD)/cosim_seq_$$v.sp; \
	  (cd $(RTL_BUILD) && HOME=$$(mktemp -d) ngspice -b cosim_seq_$$v.sp > cosim_seq_$$v.log 2>&1) \
	    || (tail -20 $(RTL_BUILD)/cosim_seq_$$v.log; false); \
	  grep -q '^\.param vdd = '"$$v"'$$' $(RTL_BUILD)/cosim_seq_$$v.sp; \
	  grep '^cosim_' $(RTL_BUILD)/cosim_seq_$$v.log | sed "s/^/vdd $$v: /"; \
	  if grep -qi 'error' $(RTL_BUILD)/cosim_seq_$$v.log; then grep -i error $(RTL_BUILD)/cosim_seq_$$v.log; false; fi; \
	  grep -q '^cosim_pass = 1$$' $(RTL_BUILD)/cosim_seq_$$v.log; \
	done

rtl-test: rtl-lint rtl-table rtl-charge rtl-seq rtl-cosim
