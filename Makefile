# =============================================================================
# Makefile    Lair-rx build, tests and sign-off
# =============================================================================
PYTHON   ?= python3
VENV     := .venv
PY       := $(VENV)/bin/python
CONFIGS  := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER   ?= tt

.PHONY: all venv channel channel-fit build pytest lane eye trace phase_scan phase_scan_table ctle dfe clock train logic reset signoff test pending clean

all: build

include rtl/rtl.mk
include harness/harness.mk

# -----------------------------------------------------------------------------
# Environment
# -----------------------------------------------------------------------------
$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

venv: $(VENV)/.installed

# -----------------------------------------------------------------------------
# Channel
# -----------------------------------------------------------------------------
# The committed ladder is held to the scikit-rf model by its figures. A refit
# differs in its last digits from host to host, so it is never compared as text.
channel: venv
	$(PY) channel/channel.py --check

channel-fit: venv
	$(PY) channel/channel.py

# -----------------------------------------------------------------------------
# Everything built from source
# -----------------------------------------------------------------------------
build: channel rtl-lint rtl-synth harness

# -----------------------------------------------------------------------------
# Project tests and single benches
# -----------------------------------------------------------------------------
pytest: venv
	$(PY) -m pytest -q tests

lane: channel harness
	signoff sim signoff/lane.toml lane --corner $(CORNER)

# summer-output eye of the last lane run at CORNER
eye: venv
	$(PY) -m lairrx.eyeplot build/signoff/lane.sim.lane/spec/lane/$(CORNER)/lane/lane.txt \
	    doc/eye_$(CORNER).png --title "lane at $(CORNER), schematic, PRBS7 through the channel, signoff sim lane run"

# codes against word clocks of the last train run at CORNER
trace: venv
	$(PY) -m lairrx.traceplot build/signoff/lane.sim.train/spec/train/$(CORNER)/trace.csv \
	    doc/training_trace.png --title "train bench at $(CORNER): RTL and firmware under Verilator on the model (schematic blocks), seed 1"

# lane at CORNER with the bench clock moved from the chosen phase, codes fixed;
# about 30 minutes of CPU a run, two runs at a time, not a sign-off check
PHASE_OFFSETS ?= -10 0 10

phase_scan: channel harness
	CORNER=$(CORNER) $(PY) -m lairrx.phase_scan run $(PHASE_OFFSETS)
	CORNER=$(CORNER) $(PY) -m lairrx.phase_scan table $(PHASE_OFFSETS)

phase_scan_table: venv
	CORNER=$(CORNER) $(PY) -m lairrx.phase_scan table $(PHASE_OFFSETS)

train logic: harness

ctle dfe clock train logic reset: venv
	signoff sim signoff/lane.toml $@ --corner $(CORNER)

# -----------------------------------------------------------------------------
# Sign-off, whole, on every configuration
# -----------------------------------------------------------------------------
pending:
	@echo "Open items (signoff/pending):"
	@grep -v '^\s*\(#\|$$\)' signoff/pending

signoff: build
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

test: build pytest signoff pending

clean:
	rm -rf build
