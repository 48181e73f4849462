# ----------------------------------------------------------------------------
# Makefile : PIDRA flow, tests and sign-off
# ----------------------------------------------------------------------------
PYTHON   := .venv/bin/python
VENV     := .venv/installed
PIDRA    := $(PYTHON) -m pidra
PACKAGES := numpy scipy liberty-parser==0.0.29 pytest

.PHONY: all netlist i0 corners characterise sample libraries envelope gridcheck test signoff check bench clean

all: envelope

# python packages that the project imports
$(VENV):
	python3 -m venv .venv
	$(PYTHON) -m pip install -q --disable-pip-version-check --no-cache-dir $(PACKAGES)
	touch $@

netlist: $(VENV)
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

envelope: libraries
	$(PIDRA) envelope

gridcheck: libraries
	$(PIDRA) gridcheck

test: $(VENV)
	$(PYTHON) -m pytest -q

# both configurations run whole, then the unmet list is printed
signoff: envelope
	status=0; \
	signoff run signoff/sky130_fresh.toml || status=1; \
	signoff run signoff/sky130_aged.toml || status=1; \
	$(PYTHON) -m pidra.pending signoff/pending || status=1; \
	exit $$status

check: envelope test

bench: $(VENV)
	$(PYTHON) benchmarks/transient.py

clean:
	rm -rf build
