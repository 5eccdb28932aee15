# ---------------------------------------------------------------------------
# Makefile   phabit build, sign-off and tests
# ---------------------------------------------------------------------------
# The machine's default PDK is sky130A. The kit is set here for every
# recipe, so only an explicit 'make PDK=...' on the command line can change it.
export PDK = ihp-sg13g2
export OMP_NUM_THREADS = 1

SHELL   := bash
PYTHON  ?= python3
VENV    := .venv
PY      := $(VENV)/bin/python

.PHONY: all test unit crosscheck kitcheck sizing netlists layout layout-check benches signoff \
        predict resize pending clean

all: signoff

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------
$(VENV)/stamp: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -e .
	touch $@

kitcheck: $(VENV)/stamp
	@$(PY) -m phabit.kit

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------
# Arithmetic only, on the committed record
sizing: kitcheck
	$(PY) -m phabit.sizing phabit/characterisation.toml build/sizing.json

netlists: sizing
	$(PY) -m phabit.netlist build/sizing.json build/netlists

layout: sizing
	$(PY) -m phabit.layout build/sizing.json build/mag build/gds

benches: sizing
	$(PY) -m phabit.benchdecks build/sizing.json build/benches

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------
signoff: netlists layout benches
	@TIMEFORMAT='signoff run: %R s wall, %U s user and %S s system CPU'; \
	time signoff run signoff/column.toml

# The kit's DRC does not see guard rings or dummy gates, so the cells in
# rings.toml are checked for them on their GDS. LU.b and the wide-line
# spacing rules are measured again on every built cell.
layout-check: layout
	$(PY) -m phabit.layoutcheck phabit/cells/rings.toml build/gds

# Capacitance totals of both extracted column placements against the
# record, and the sizing rules on the record
predict: netlists layout
	$(PY) -m phabit.predict

# ---------------------------------------------------------------------------
# Characterisation, outside CI
# ---------------------------------------------------------------------------
# The studies run one after another, each on two cores, and take tens of
# minutes, so CI does not run them. The part of C_GBL below the segments
# comes from make predict's study of the extracted column placements, on
# up to three cores, and the decks that depend on C_GBL are rendered again
# after it. resize.py renders its own four decks
# from the present record, because sizing.py writes no build/sizing.json
# while the record disagrees with the drawn sizes. RESIZE_FLAGS=--schematic
# makes an estimate record on the schematics, and RESIZE_FLAGS="--only
# offset" runs the sense amplifier's referral study alone and keeps the
# other tables.
RESIZE_FLAGS ?=

resize: kitcheck
	$(PY) -m phabit.netlist --drawn build/netlists
	$(PY) -m phabit.layout --drawn build/mag build/gds
	$(PY) benches/resize.py $(RESIZE_FLAGS)

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^ *$$/d; s/^/  /'

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
unit: kitcheck
	PHABIT_PENDING_CHECK=1 $(PY) -m pytest -q tests --ignore=tests/crosscheck

crosscheck: kitcheck
	PHABIT_PENDING_CHECK=1 $(PY) -m pytest -q tests/crosscheck

# The cross-checks read the figures of the signoff run just made, so the
# stages run in order even under -j.
test:
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory all
	$(MAKE) --no-print-directory layout-check
	$(MAKE) --no-print-directory predict
	$(MAKE) --no-print-directory crosscheck
	$(MAKE) --no-print-directory pending

clean:
	rm -rf build
