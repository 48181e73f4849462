# ----------------------------------------------------------------------------
# Makefile : PIDRA flow, tests and sign-off
# ----------------------------------------------------------------------------
PYTHON   := .venv/bin/python
VENV     := .venv/installed
PIDRA    := $(PYTHON) -m pidra
PACKAGES := numpy scipy liberty-parser==0.0.29 pytest pytest-xdist==3.9.0

.PHONY: all netlist i0 corners characterise sample endoflife libraries envelope derate ringstudy gridcheck site release test signoff check bench clean

all: derate ringstudy

# python packages that the project and its tests use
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

endoflife: sample
	$(PIDRA) endoflife

libraries: sample
	$(PIDRA) libraries

envelope: libraries endoflife
	$(PIDRA) envelope

derate: envelope
	$(PIDRA) derate

# inv_4's site library at the ring study's resistance, from sessions that the
# characterise stage runs beside the others
ringstudy: characterise
	$(PIDRA) ringstudy

gridcheck: libraries
	$(PIDRA) gridcheck

# one site at one corner, for a fault whose patch touches the corner table or
# the site list; the sample stage is left out because it judges the whole scan
site: $(VENV)
	$(if $(and $(CELL),$(SITE),$(CORNER)),,$(error make site needs CELL, SITE and CORNER))
	$(PIDRA) netlist
	$(PIDRA) corners
	$(PIDRA) characterise --cells $(CELL) --sites $(SITE) --corners $(CORNER)
	$(PIDRA) libraries
	$(PIDRA) envelope

# Every default corner, judged corner by corner. The netlist, I0 and corner
# stages run only when their files are missing or older than their inputs, so
# that a resumed release simulates nothing that is done; the stage itself
# reuses every finished session record.
release: build/sites.csv build/ageing/corners.csv
	$(PIDRA) release

build/sites.csv: config/cells.toml config/sites.csv | $(VENV)
	$(PIDRA) netlist

build/ageing/i0.json: decks/i0.sp config/method.toml | $(VENV)
	$(PIDRA) i0

build/ageing/corners.csv: build/ageing/i0.json config/ageing.toml
	$(PIDRA) corners

# One worker a core that this process may use, and one ngspice at a time in
# each test. The tests of an xdist group share a simulation and one worker.
test: $(VENV)
	OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q -n auto --dist loadgroup --no-loadscope-reorder --durations=10

# every configuration runs whole, then the unmet list is printed
signoff: derate ringstudy
	status=0; \
	signoff run signoff/sky130_fresh.toml || status=1; \
	signoff run signoff/sky130_aged.toml || status=1; \
	signoff run signoff/sky130_aged_older.toml || status=1; \
	signoff run signoff/sky130_early.toml || status=1; \
	signoff run signoff/sky130_early_older.toml || status=1; \
	$(PYTHON) -m pidra.pending signoff/pending || status=1; \
	exit $$status

check: derate ringstudy test

bench: $(VENV)
	$(PYTHON) benchmarks/transient.py

clean:
	rm -rf build
