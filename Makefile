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
CELLS   := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' signoff/column.toml | tr -d '",')
MAGICRC  = $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
SOURCES := $(wildcard phabit/*.py phabit/cells/*.py phabit/templates/*.j2)

.PHONY: all test unit crosscheck kitcheck netlists layout signoff pending clean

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
netlists: kitcheck
	$(PY) -m phabit.netlist build/netlists

layout: kitcheck
	$(PY) -m phabit.layout build/mag build/gds
	cd build/mag && for cell in $(CELLS); do \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $$cell.tcl > $$cell.log 2>&1 || exit 1; \
	  grep -q '^drc_count = 0$$' $$cell.log || { grep '^drc_' $$cell.log; echo "layout: $$cell has Magic DRC errors"; exit 1; }; \
	  test -s ../gds/$$cell.gds || { echo "layout: Magic wrote no GDS for $$cell"; exit 1; }; \
	done

# ---------------------------------------------------------------------------
# Sign-off
# ---------------------------------------------------------------------------
signoff: netlists layout
	@TIMEFORMAT='signoff run: %R s wall, %U s user and %S s system CPU'; \
	time signoff run signoff/column.toml

pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | sed '/^ *$$/d; s/^/  /'

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------
unit: kitcheck
	PHABIT_PENDING_CHECK=1 $(PY) -m pytest -q tests --ignore=tests/crosscheck

crosscheck: kitcheck
	$(PY) -m pytest -q tests/crosscheck

# The cross-checks read the figures of the signoff run just made, so the
# stages run in order even under -j.
test:
	$(MAKE) --no-print-directory unit
	$(MAKE) --no-print-directory all
	$(MAKE) --no-print-directory crosscheck
	$(MAKE) --no-print-directory pending

clean:
	rm -rf build
