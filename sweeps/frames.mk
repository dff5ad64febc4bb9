# homingwake frame cases outside CI

PYTHON ?= python3
SIGNOFF ?= signoff
FRAMES_CONFIG := sweeps/frames.toml
FRAMES_OUT := build/frames
FRAMES_BENCHES := chain_second chain_recover chain_lead00 chain_lead01 chain_lead11
FRAMES_JOBS ?= 6

.PHONY: frames

# Run the two-frame and leading-pair cases at every corner, then write doc/frames.rst
# A missed row does not stop the target, because the table must show it.
frames: cosim layout model
	@mkdir -p $(FRAMES_OUT)
	@for bench in $(FRAMES_BENCHES); do \
	    echo "frames: $$bench at every corner"; \
	    $(SIGNOFF) sim $(FRAMES_CONFIG) $$bench --corner tt,ss_cold,ff_hot -j $(FRAMES_JOBS) --out $(FRAMES_OUT)/$$bench \
	        2>&1 | tee $(FRAMES_OUT)/$$bench.sim.log; \
	done
	$(PYTHON) tools/frames_table.py --runs $(FRAMES_OUT) --benches $(FRAMES_BENCHES) --out doc/frames.rst
