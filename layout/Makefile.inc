# layout/Makefile.inc: the DAC unit array drawn with klayout.db. Included by the top Makefile;
# run from the project root. Targets:
#   layout              build/layout/dac_array.gds
#   layout-png          layout/dac_array.png (committed picture of the array)
#   layout-lvs-klayout  the kit's own KLayout LVS deck on the array, into build/layout/lvs_klayout/

LAYOUT_BUILD := build/layout
KIT_LVS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py

.PHONY: layout layout-png layout-lvs-klayout

layout: $(LAYOUT_BUILD)/dac_array.gds

$(LAYOUT_BUILD)/dac_array.gds: layout/dac_array.py cells/dac_array.py
	$(PYTHON) layout/dac_array.py $@

layout-png: $(LAYOUT_BUILD)/dac_array.gds
	$(PYTHON) layout/picture.py $< layout/dac_array.png

# The kit's reader takes a MIM only as a C element (CDL); given the X form it reads an empty
# schematic and reports a mismatch. run_lvs.py exits 0 on a mismatch, so its summary is read.
$(LAYOUT_BUILD)/dac_array.cdl: cells/dac_array.sp
	mkdir -p $(LAYOUT_BUILD)
	sed -E 's/^X(C[^ ]+ [^ ]+ [^ ]+ cap_cmim)/\1/' $< > $@

layout-lvs-klayout: $(LAYOUT_BUILD)/dac_array.gds $(LAYOUT_BUILD)/dac_array.cdl
	rm -rf $(LAYOUT_BUILD)/lvs_klayout && mkdir -p $(LAYOUT_BUILD)/lvs_klayout
	$(PYTHON) $(KIT_LVS) --layout=$< --netlist=$(LAYOUT_BUILD)/dac_array.cdl --topcell=dac_array \
	  --run_dir=$(LAYOUT_BUILD)/lvs_klayout --run_mode=deep > $(LAYOUT_BUILD)/lvs_klayout/run.log 2>&1
	grep -E '\| (Status|Outcome) ' $(LAYOUT_BUILD)/lvs_klayout/run.log
	grep -q 'Comparison mode: PASS' $(LAYOUT_BUILD)/lvs_klayout/run.log
