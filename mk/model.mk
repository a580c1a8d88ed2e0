SIGNOFF ?= signoff
LINEARITY_CORES ?= 3

.PHONY: linearity

# MODEL LINEARITY
# The levels bench's block runs at every corner, then the model alone over 256 levels, into
# build/linearity/CORNER.dat, with the 17-level tables it interpolates in CORNER.params. Outside CI.
linearity: all
	$(SIGNOFF) sim study/model.toml linearity -j $(LINEARITY_CORES)
