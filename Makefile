# Utpix. `make setup` once on a fresh machine, then `make cells` (the main job) or `make test`.
VENV ?= .venv
# klayout-pex wants Python 3.12: its own venv beside the main one.
PY312 ?= $(firstword $(wildcard $(HOME)/.pyenv/versions/3.12*/bin/python3.12) python3.12)
PY := $(VENV)/bin/python
UT := $(VENV)/bin/ut

.PHONY: setup cells test clean

setup:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .
	$(PY312) -m venv .venv-kpex
	.venv-kpex/bin/pip install -q "klayout-pex>=0.6.12,<0.7"

# Build every cell, run the template deck, the kit's DRC and LVS, verify the extracted
# cells at typ and slow, and write the cell report.
cells:
	$(UT) build --all
	$(UT) qa
	$(UT) check
	$(UT) verify --all --corner typ
	$(UT) verify --all --corner slow
	$(UT) report

test:
	$(VENV)/bin/pytest -v --durations=15

clean:
	rm -rf build
