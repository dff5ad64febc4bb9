# homingwake crossing sweep

PYTHON ?= python3
SIGNOFF ?= signoff
CROSSINGS_CONFIG := sweeps/crossings.toml
CROSSINGS_REGULAR := signoff/homingwake.toml
CROSSINGS_OUT := build/crossings
CROSSINGS_BENCHES := bench_front bench_slicer bench_pre bench_ref refstart

.PHONY: crossings

# Run each block bench at the crossings and at the regular corners, then write the table
# The runs go one after another on three cores each, so make -j cannot widen the sweep.
# A failed run does not stop the loop, because the table must show it as missing.
crossings: layout
	@mkdir -p $(CROSSINGS_OUT)
	@git rev-parse --short HEAD > $(CROSSINGS_OUT)/commit
	@git status --porcelain -- cells benches layout signoff $(CROSSINGS_CONFIG) >> $(CROSSINGS_OUT)/commit
	@for bench in $(CROSSINGS_BENCHES); do \
	    for corners in crossings regular; do \
	        if [ $$corners = crossings ]; then config=$(CROSSINGS_CONFIG); out=$$bench; \
	        else config=$(CROSSINGS_REGULAR); out=regular_$$bench; fi; \
	        log=$(CROSSINGS_OUT)/$$out.sim.log; status=$(CROSSINGS_OUT)/$$out.status; rm -f $$log $$status; \
	        echo "crossings: $$bench at the $$corners corners"; \
	        { $(SIGNOFF) sim $$config $$bench -j 3 --out $(CROSSINGS_OUT)/$$out 2>&1; \
	          echo $$? > $$status; } | tee $$log; \
	    done; \
	done
	$(PYTHON) tools/crossings_table.py --runs $(CROSSINGS_OUT) --out doc/crossings.rst
