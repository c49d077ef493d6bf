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
