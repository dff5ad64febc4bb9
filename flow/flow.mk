# Flow targets

PYTHON ?= python3

.PHONY: flow

# Run hw_logic through the stock ORFS flow and time both corners
flow:
	$(PYTHON) flow/run_flow.py
