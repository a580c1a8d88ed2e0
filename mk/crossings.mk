SIGNOFF ?= signoff
CROSSING_CORES ?= 2
CROSSING_BENCHES := stability track phase_gen_dev reset channel

.PHONY: crossings

# CROSSED CORNERS
# Each block's shortest bench at ss, -40 C, 5.25 V, 1.6 V logic with fast wires, and at ff, 85 C,
# 4.75 V with slow wires. Outside CI; the results are recorded in doc/crossings.md.
crossings: all
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  for corner in ss_cold_high ff_hot_low; do \
	    $(SIGNOFF) sim study/crossings.toml $$bench --corner $$corner -j $(CROSSING_CORES) || status=1; \
	  done; \
	done; exit $$status
