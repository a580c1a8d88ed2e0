PYTHON_EXE ?= python3
BUILD ?= build
SIGNOFF ?= signoff

.PHONY: layout layout-plot stress-netlist

all: layout stress-netlist

# DRAWN CORE
# Always redrawn: it takes seconds, and a fault patch must never meet a stale GDS.
layout:
	@mkdir -p $(BUILD)/layout
	$(PYTHON_EXE) layout/acc_core.py $(BUILD)/layout/acc_core.gds

# STRESS-ANNOTATED CORE
# Magic's netlist of the drawn core with each 5 V finger's sa and sb from the GDS, which
# signoff simulates in place of Magic's own (extracted key, stress_netlist in
# signoff/acc_core.toml). Rebuilt with the drawing every time, and the old netlist is removed
# first.
# signoff extract hands back the extracted key's netlist where one is set, so stress_netlist is
# emptied here to get Magic's. A drawing that signoff extract refuses leaves no netlist, and
# the build goes on, because a fault whose build fails counts as not caught. signoff's lvs
# check then reports the mismatch.
STRESS_EXTRACTION = $(BUILD)/stress/extract
STRESS_NETLIST = $(BUILD)/extracted/acc_core_stress.spice

stress-netlist: layout
	@rm -f $(STRESS_NETLIST)
	@if $(SIGNOFF) extract signoff/acc_core.toml acc_core -D stress_netlist= --out $(STRESS_EXTRACTION); then \
	  $(PYTHON_EXE) tools/stress_geometry.py $(BUILD)/layout/acc_core.gds $(STRESS_EXTRACTION)/cells/acc_core \
	    $(BUILD)/extracted/acc_core.spice $(STRESS_NETLIST); \
	else \
	  echo "stress-netlist: signoff extract refused the drawing, so $(STRESS_NETLIST) is not written"; \
	fi

# LAYOUT PLOT
LAYER_PROPERTIES ?= $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout-plot: layout
	$(PYTHON_EXE) tools/plot_layout.py $(BUILD)/layout/acc_core.gds doc/plots/acc_core_layout.png $(LAYER_PROPERTIES)
