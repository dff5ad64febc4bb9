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
