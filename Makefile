SIGNOFF ?= signoff
PYTHON ?= python3
CONFIG := signoff/luzsh.toml

.PHONY: all check conv signoff test

# Nothing is compiled yet: the circuits are SPICE and the measurements Python.
all:
	$(SIGNOFF) validate $(CONFIG)
	$(PYTHON) -m compileall -q luzsh_measure

check: all
	$(PYTHON) -m unittest discover -s tests -v

conv: all
	$(SIGNOFF) sim $(CONFIG) conv --corner tt

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: check signoff

# The layout and its picture need KLayout's Python module, which $(KLAYOUT_PYTHON) has.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CORE_GDS := build/gds/luzsh_core.gds

.PHONY: layout layout-png

# always redrawn, so that a patched script never meets a stale GDS
layout:
	$(KLAYOUT_PYTHON) layout/luzsh_core.py $(CORE_GDS)

layout-png: layout
	$(KLAYOUT_PYTHON) layout/render_png.py $(CORE_GDS) doc/luzsh_core_layout.png
