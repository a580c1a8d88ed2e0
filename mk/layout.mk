PYTHON_EXE ?= python3
BUILD ?= build

.PHONY: layout layout-plot

all: layout

# DRAWN CORE
# Always redrawn: it takes seconds, and a fault patch must never meet a stale GDS.
layout:
	@mkdir -p $(BUILD)/layout
	$(PYTHON_EXE) layout/acc_core.py $(BUILD)/layout/acc_core.gds

# LAYOUT PLOT
LAYER_PROPERTIES ?= $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp

layout-plot: layout
	$(PYTHON_EXE) tools/plot_layout.py $(BUILD)/layout/acc_core.gds doc/plots/acc_core_layout.png $(LAYER_PROPERTIES)
