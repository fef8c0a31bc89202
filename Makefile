# ============================================================================
# Makefile   Build, simulation and sign-off of amp3
# ============================================================================
SHELL       := /bin/bash
.SHELLFLAGS := -eo pipefail -c

PDK          = ihp-sg13g2
PDK_ROOT    ?= /opt/pdk
export PDK PDK_ROOT

VENV        ?= .venv
BASE_PYTHON ?= python3
PYTHON      ?= $(VENV)/bin/python

CELLS        = amp3 nmc nmcnr rnmc
SPEC         = specs/amp3.toml
GDS          = build/gds/amp3.gds
SIGNOFF     ?= signoff

# Install the package only when PYTHON is the project's own environment.
ifeq ($(PYTHON),$(VENV)/bin/python)
PYTHON_READY = $(VENV)/.installed
endif

.PHONY: venv netlist netlist-check layout gmid unit routh-check study routh-sample equations evaluate signoff \
        signoff-report run pending test clean

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

# ----------------------------------------------------------------------------
# Netlist and layout
# ----------------------------------------------------------------------------
netlist: $(PYTHON_READY)
	for cell in $(CELLS); do \
	  $(PYTHON) -m segnest render sizes/$$cell.toml -o netlists/$$cell.spice; \
	done

# The netlists are committed, so a fresh render must match each exactly.
netlist-check: $(PYTHON_READY)
	@status=0; for cell in $(CELLS); do \
	  $(PYTHON) -m segnest render sizes/$$cell.toml -o build/netlist/$$cell.spice || { status=1; continue; }; \
	  diff -u netlists/$$cell.spice build/netlist/$$cell.spice \
	    || { echo "netlists/$$cell.spice is out of date with sizes/$$cell.toml, run make netlist" >&2; status=1; }; \
	done; exit $$status

# Remove the old GDS first, so a script that writes nothing cannot pass on a stale file.
layout:
	rm -f $(GDS)
	mkdir -p $(dir $(GDS))
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz -r layout/amp3.py
	@test -s $(GDS) || { echo "layout/amp3.py wrote no $(GDS)" >&2; exit 1; }

# gm/ID tables of every corner of the specification, rebuilt from the kit's models
gmid: $(PYTHON_READY)
	$(PYTHON) -m segnest gmid $(SPEC) -o build/gmid

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
unit: $(PYTHON_READY)
	$(PYTHON) -m pytest -q

# Routh–Hurwitz tests alone, also the catch of the routh_reversed fault in signoff
routh-check: $(PYTHON_READY)
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/test_routh.py

# Inner-loop damping of the linear model and the ring bench at tt, ss_cold and ff_hot.
# The report is committed, so CI writes its own copy under build/ and fails on a difference.
# Each copy names the commit and tools of its own run, so that one line is left out of the diff.
WITHOUT_RUN = $(PYTHON) -c 'import sys; from segnest.provenance import without_run; \
                            sys.stdout.write(without_run(open(sys.argv[1]).read()))'

study: $(PYTHON_READY)
	$(PYTHON) -m segnest.compensation --folder build/compensation --output build/compensation/compensation.md
	@$(WITHOUT_RUN) reports/amp3/compensation.md > build/compensation/committed_without_run.md
	@$(WITHOUT_RUN) build/compensation/compensation.md > build/compensation/fresh_without_run.md
	@diff -u --label reports/amp3/compensation.md --label build/compensation/compensation.md \
	    build/compensation/committed_without_run.md build/compensation/fresh_without_run.md \
	  || { echo "reports/amp3/compensation.md differs from a fresh run of the study, shown above" >&2; exit 1; }

# Routh–Hurwitz verdicts of 200 sampled candidates per topology against closed-loop .pz,
# then the equation models against the benches at tt. Both reports are committed, so CI
# writes its own copies under build/.
routh-sample: $(PYTHON_READY)
	$(PYTHON) -m segnest.sizing.sample --folder build/routh/sample --misses build/routh/routh_misses.csv

equations: routh-sample
	$(PYTHON) -m segnest.sizing.equations --folder build/equations/report --output build/equations/equations.md \
	  --misses build/routh/routh_misses.csv

# Current sizes at every corner. The report is committed, so CI writes its own copy under build/.
# JOBS=n sets the ngspice processes at once, the core count when it is not given.
evaluate: $(PYTHON_READY)
	$(PYTHON) -m segnest evaluate $(SPEC) --folder build/evaluate/amp3 -o build/evaluate/amp3/proposed.md \
	  $(if $(JOBS),--jobs $(JOBS))

# The console output is kept beside the run folder, which every run empties, for the report.
signoff:
	mkdir -p build/reports
	$(SIGNOFF) run signoff/amp3.toml | tee build/reports/signoff-run.txt

# Report of the run that the signoff target just made. The old copy goes first, so a
# failed script cannot leave a report of an earlier run.
signoff-report: $(PYTHON_READY)
	rm -f build/reports/signoff.md
	$(PYTHON) -m segnest.signoff_report --folder build/signoff/amp3 --log build/reports/signoff-run.txt \
	  --output build/reports/signoff.md

pending:
	@test -f signoff/pending || { echo "signoff/pending is missing" >&2; exit 1; }
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Main job: amp3 at every corner of its specification
# ----------------------------------------------------------------------------
run: $(PYTHON_READY)
	$(PYTHON) -m segnest evaluate $(SPEC) $(if $(JOBS),--jobs $(JOBS))

# ----------------------------------------------------------------------------
# Everything from source
# ----------------------------------------------------------------------------
# Every stage runs and is timed, sign-off only on a clean build, and the
# pending list is printed last even when a stage failed.
test:
	@status=0; build=0; \
	stage() { \
	  local name=$$1 start=$$SECONDS; \
	  echo "==== $$name"; \
	  if $(MAKE) --no-print-directory $$name; then result=ok; else result=FAILED; status=1; fi; \
	  printf '==== %-14s %-7s %5d s\n' $$name $$result $$((SECONDS - start)); \
	  [ $$result = ok ]; \
	}; \
	stage netlist-check || build=1; \
	stage layout        || build=1; \
	stage gmid          || true; \
	stage unit          || true; \
	stage study         || true; \
	stage equations     || true; \
	stage evaluate      || true; \
	if [ $$build = 0 ]; then stage signoff || true; stage signoff-report || true; \
	else echo "==== signoff        skipped, the build failed"; status=1; fi; \
	$(MAKE) --no-print-directory pending || status=1; \
	exit $$status

clean:
	rm -rf build
