# ----------------------------------------------------------------------------
# Makefile : PIDRA flow, tests and sign-off
# ----------------------------------------------------------------------------
PYTHON ?= $(shell test -x .venv/bin/python && echo .venv/bin/python || echo python3)
PIDRA  := $(PYTHON) -m pidra

.PHONY: all netlist i0 corners characterise sample libraries test signoff check bench clean

all: libraries

netlist:
	$(PIDRA) netlist

i0: netlist
	$(PIDRA) i0

corners: i0
	$(PIDRA) corners

characterise: corners
	$(PIDRA) characterise

sample: characterise
	$(PIDRA) sample

libraries: sample
	$(PIDRA) libraries

test:
	$(PYTHON) -m pytest -q

signoff: libraries
	signoff run signoff/sky130_fresh.toml
	signoff run signoff/sky130_aged.toml
	$(PYTHON) -m pidra.pending signoff/pending

check: libraries test signoff

bench:
	$(PYTHON) benchmarks/transient.py

clean:
	rm -rf build
