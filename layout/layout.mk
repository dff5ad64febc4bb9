# hw_core layout

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := build/gds/hw_core.gds

.PHONY: layout layout-png

# Draw hw_core
layout:
	$(PYTHON) layout/core.py --out $(CORE_GDS)

# Redraw the committed picture of the layout
layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot_core.py $(CORE_GDS) doc/layout_core.png
