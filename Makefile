# homingwake build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/homingwake.toml
CORE_CONFIG := signoff/core.toml
RUN := build/signoff/homingwake.sim.chain/spec/chain/tt_amp_mv_3.0

.PHONY: all chain test test-python signoff tables wcd-table datasheet-curves datasheet-table clean

all: cosim model

include rtl/logic.mk
include wcd/wcd.mk
include layout/layout.mk
include sweeps/crossings.mk
include sweeps/frames.mk
include flow/flow.mk
include model/model.mk

# Run the main job: one frame at 3 mV through the chain at tt
chain: cosim layout model
	$(SIGNOFF) sim $(CONFIG) chain --corner tt --at amp_mv=3 -j 1
	$(PYTHON) benches/measure.py chain --payload 0xB4 --start 300e-6 --amp-mv 3 --data $(RUN)/chain.dat --show

# Run every test, then the whole sign-off
test: cosim test-python test-logic test-logic-fault signoff

test-python:
	$(PYTHON) -m pytest -q tests/measure tests/wcd tests/model

signoff: cosim layout model
	@echo "signoff: running $(CORE_CONFIG) whole"
	@mkdir -p build; $(SIGNOFF) run $(CORE_CONFIG); echo $$? > build/signoff_core.status
	@echo "signoff: running $(CONFIG) whole"
	@$(SIGNOFF) run $(CONFIG); status=$$?; \
	    echo "signoff: open items in signoff/pending:"; sed 's/^/  /' signoff/pending; \
	    core=$$(cat build/signoff_core.status); \
	    echo "signoff: $(CORE_CONFIG) exited $$core, $(CONFIG) exited $$status"; \
	    test $$core = 0 && test $$status = 0

# Sweep the kit for the gm/ID and delay tables
tables:
	$(PYTHON) tools/gmid_sweep.py

clean:
	rm -rf build

# Write the committed table of distances before and after the resize
wcd-table:
	@{ echo "Every row below but the start-up row was made with a fixed EMF factor and the slicer's earlier"; \
	   echo "offset source of one L=16 device. The burst rows carried about 3.0 mV at the tank (2.45 mV in the"; \
	   echo "Monte Carlo row), the first two burst rows and the chain row less (see the list of runs above)."; \
	   echo "The start-up row (t_ready_us) carried a true 3 mV on commit ef31caa."; echo; \
	   $(PYTHON) -m wcd table wcd/results/before/*.json wcd/results/after/*.json wcd/results/revised/*.json wcd/results/hold3p9/*.json wcd/results/mc/*.json wcd/results/ready/*.json; } > doc/wcd_table.rst
	@echo "wcd-table: doc/wcd_table.rst written"

# Rerun the benches behind the datasheet's curves and redraw them
datasheet-curves: layout model
	$(PYTHON) tools/datasheet_plots.py env supply startup recover plot

# Write the datasheet's table of characteristics from the last whole run
datasheet-table:
	$(PYTHON) tools/datasheet_table.py --values build/signoff/homingwake/spec/values.csv --datasheet doc/datasheet.rst
