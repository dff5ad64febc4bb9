# Worst-case distance targets

WCD_PYTHON ?= python3
WCD_JOBS ?= 2
WCD_RUNS ?= wcd/runs.txt
WCD_RESULTS ?= wcd/results/after
WCD_TABLE ?= build/wcd/wcd_table.rst

.PHONY: wcd wcd-test

wcd-test:
	$(WCD_PYTHON) -m pytest -q tests/wcd

wcd:
	$(WCD_PYTHON) -m wcd batch $(WCD_RUNS) --jobs $(WCD_JOBS) --results $(WCD_RESULTS) --table $(WCD_TABLE)

# Monte Carlo against the worst-case distance, outside CI: the burst margin at one corner and an
# amplitude where beta is 1 to 2, with its own distance analysis at the same amplitude; both
# run the schematic of every block, because the distance analysis moves schematic devices
MC_CORNER ?= ss_cold
MC_AMP ?= 2.45
MC_SAMPLES ?= 300
MC_JOBS ?= 6
MC_TAG = burst.margin_mv.$(MC_CORNER).amp$(subst .,p,$(MC_AMP))
MC_SIM = signoff sim signoff/homingwake.toml burst --schematic --corner $(MC_CORNER) --samples $(MC_SAMPLES) --at amp_mv=$(MC_AMP)

.PHONY: wcd-mc wcd-direction

wcd-mc:
	$(WCD_PYTHON) -m wcd run --bench benches/burst.spice --figure margin_mv --min 0 --corners $(MC_CORNER) \
	    --param amp_mv=$(MC_AMP) --jobs $(MC_JOBS) --work build/wcd_mc --out wcd/results/mc/$(MC_TAG).json
	-$(MC_SIM) > build/wcd_mc_sim.log 2>&1
	$(WCD_PYTHON) -m wcd montecarlo --samples-dir build/signoff/homingwake.sim.burst/spec/burst \
	    --figure margin_mv --min 0 --corner $(MC_CORNER) --amp $(MC_AMP) \
	    --wcd wcd/results/mc/$(MC_TAG).json --sim-command "$(MC_SIM)" --out wcd/results/mc/$(MC_TAG).txt

# the same distance analysis walked along its own worst-case direction, to show how far the margin
# departs from its linear model
wcd-direction:
	$(WCD_PYTHON) -m wcd.direction wcd/results/mc/$(MC_TAG).json --param amp_mv=$(MC_AMP) \
	    --steps=-1,0.5,1,beta,1.5 --jobs $(MC_JOBS) --out wcd/results/mc/$(MC_TAG).direction.txt

