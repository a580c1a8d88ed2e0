PYTHON ?= python3
SIGNOFF ?= signoff
BUILD ?= build
DATASHEET_CORNERS ?= tt,ss_hot
DATASHEET_RESULTS ?= $(BUILD)/signoff/jacaranda
LINEARITY_DIR ?= $(BUILD)/linearity
DATASHEET_RUN ?= the sign-off run of this checkout

.PHONY: supply-step noise-estimate datasheet

# SUPPLY STEP
# Held level against a 0.25 V vdd step on the drawn core and on the schematic, then the
# schematic's shift by coupling path. Outside CI; recorded in doc/supply_and_noise.md.
supply-step: all
	$(SIGNOFF) sim study/drawn.toml supply_step --corner $(DATASHEET_CORNERS) -j 2
	$(SIGNOFF) sim study/study.toml supply_step --corner $(DATASHEET_CORNERS) -j 2
	$(SIGNOFF) sim study/study.toml supply_split --corner $(DATASHEET_CORNERS) -j 2

# NOISE ESTIMATE
# Capacitances and .noise of the hold state on the drawn core; tools/noise_estimate.py runs
# after each corner and prints noise_uv_rms with its shares.
noise-estimate: all
	$(SIGNOFF) sim study/drawn.toml hold_noise --corner $(DATASHEET_CORNERS) -j 2

# DATASHEET PLOTS
# The characteristics table and the plots from a sign-off run's results; fails, after drawing
# the rest, while a plot's input is missing.
datasheet:
	$(PYTHON) tools/datasheet_table.py $(DATASHEET_RESULTS) "$(DATASHEET_RUN)" doc/datasheet.md
	$(PYTHON) tools/plot_timing.py $(DATASHEET_RESULTS)/spec/channel/tt/channel.dat doc/plots/switch_timing.png
	$(PYTHON) tools/plot_datasheet.py --results $(DATASHEET_RESULTS) --linearity $(LINEARITY_DIR) --out doc/plots
