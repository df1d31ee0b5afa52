# INSTRA build, benches and sign-off

PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
BENCH ?= loop
CORNER ?= tt
export TMPDIR ?= /tmp

.PHONY: all venv sim test signoff check plots loop-whole flow clean

all: check

# Create the virtual environment
$(VENV)/done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --upgrade pip
	$(PY) -m pip install --quiet -r requirements.txt
	touch $@

venv: $(VENV)/done

# Run one bench at one corner
sim: venv
	signoff sim signoff/instra.toml $(BENCH) --corner $(CORNER)

# The whole transistor loop at one corner, from the preset through settling, the mode switch and a 35 mV supply step:
# a hand run of about 44 CPU-minutes at tt, outside CI, whose figures the README records
loop-whole: venv
	SIGNOFF_CORNER=$(CORNER) $(PY) benches/loop.py --whole --supply-step --folder build/whole_$(CORNER)

# The logic's OpenROAD flow, as its bench runs it, into build/flow: about 17 CPU-minutes on one core
flow: venv
	$(PY) benches/flow.py

# Run the measurement and model tests
test: venv
	$(PY) -m pytest -q tests

# Print the open items, then run the whole sign-off
signoff: venv
	@echo "Open items (signoff/pending):"
	@grep -v '^#' signoff/pending | grep -v '^$$'
	signoff run signoff/instra.toml

check: test signoff

clean:
	rm -rf build spec
