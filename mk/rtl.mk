PYTHON ?= python3
BUILD ?= build
IVERILOG ?= iverilog
VVP ?= vvp
YOSYS ?= yosys

SEQUENCER_RTL := rtl/sequencer.sv
SEQUENCER_COSIM := rtl/sequencer_cosim.sv

.PHONY: rtl test-rtl sequencer-cells test-seq-netlist

# CO-SIMULATION IMAGE
rtl: $(BUILD)/rtl/sequencer.vvp

$(BUILD)/rtl/sequencer.vvp: $(SEQUENCER_COSIM) $(SEQUENCER_RTL)
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

# ICARUS TESTBENCH
$(BUILD)/rtl/tb_sequencer.vvp: $(SEQUENCER_RTL) tests/rtl/tb_sequencer.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -o $@ $^

test-rtl: $(BUILD)/rtl/tb_sequencer.vvp
	$(VVP) -N $<

# KIT-CELL NETLIST
sequencer-cells: $(BUILD)/rtl/sequencer_cells.sp

$(BUILD)/rtl/sequencer.json: $(SEQUENCER_RTL) tools/synth_sequencer.tcl
	@mkdir -p $(@D)
	SEQUENCER_OUT=$(@D) TMPDIR=/tmp $(YOSYS) -q -l $(@D)/synth.log -c tools/synth_sequencer.tcl

$(BUILD)/rtl/sequencer_cells.sp: $(BUILD)/rtl/sequencer.json tools/seq_netlist.py
	$(PYTHON) tools/seq_netlist.py $< $@

test-seq-netlist:
	$(PYTHON) -m pytest -q tests/test_seq_netlist.py
