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

SIZES        = sizes/amp3.toml
NETLIST      = netlists/amp3.spice
GDS          = build/gds/amp3.gds
RUN_TT       = build/run/tt
SIGNOFF     ?= signoff
SPICEINIT    = $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit

# Install the package only when PYTHON is the project's own environment.
ifeq ($(PYTHON),$(VENV)/bin/python)
PYTHON_READY = $(VENV)/.installed
endif

.PHONY: venv netlist netlist-check layout unit study signoff run pending test clean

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
	$(PYTHON) -m segnest render $(SIZES) -o $(NETLIST)

# The netlist is committed, so a fresh render must match it exactly.
netlist-check: $(PYTHON_READY)
	$(PYTHON) -m segnest render $(SIZES) -o build/netlist/amp3.spice
	@diff -u $(NETLIST) build/netlist/amp3.spice \
	  || { echo "$(NETLIST) is out of date with $(SIZES), run make netlist" >&2; exit 1; }

# Remove the old GDS first, so a script that writes nothing cannot pass on a stale file.
layout:
	rm -f $(GDS)
	mkdir -p $(dir $(GDS))
	KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz -r layout/amp3.py
	@test -s $(GDS) || { echo "layout/amp3.py wrote no $(GDS)" >&2; exit 1; }

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
unit: $(PYTHON_READY)
	$(PYTHON) -m pytest -q

# Inner-loop damping of the linear model and the ring bench at tt, ss_cold and ff_hot.
# The report is committed, so CI writes its own copy under build/.
study: $(PYTHON_READY)
	$(PYTHON) -m segnest.compensation --folder build/compensation --output build/compensation/compensation.md > /dev/null

signoff:
	$(SIGNOFF) run signoff/amp3.toml

pending:
	@test -f signoff/pending || { echo "signoff/pending is missing" >&2; exit 1; }
	@echo "---- signoff/pending ----"
	@cat signoff/pending

# ----------------------------------------------------------------------------
# Main job: amp3 at tt with the loop bench
# ----------------------------------------------------------------------------
# The post script runs under python3, as it does in signoff.
run: netlist
	rm -rf $(RUN_TT)
	mkdir -p $(RUN_TT)
	cp $(SPICEINIT) $(RUN_TT)/
	echo 'set num_threads=1' >> $(RUN_TT)/.spiceinit
	cd $(RUN_TT) && ngspice -b ../../../benches/loop.sp > run.log 2>&1 \
	  || { tail -n 40 run.log >&2; echo "ngspice failed, log in $(RUN_TT)/run.log" >&2; exit 1; }
	@grep -E '^\s*[A-Za-z_][A-Za-z0-9_]*\s*=\s*[-+]?[0-9.]+([eE][-+]?[0-9]+)?\s*$$' $(RUN_TT)/run.log || true
	python3 benches/loop_post.py $(RUN_TT)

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
	stage unit          || true; \
	stage study         || true; \
	if [ $$build = 0 ]; then stage signoff || true; \
	else echo "==== signoff        skipped, the build failed"; status=1; fi; \
	$(MAKE) --no-print-directory pending || status=1; \
	exit $$status

clean:
	rm -rf build
