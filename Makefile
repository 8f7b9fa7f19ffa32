# Utpix. `make setup` once on a fresh machine, then `make cells` (the main job) or `make test`.
VENV ?= .venv
PY := $(VENV)/bin/python
UT := $(VENV)/bin/ut

.PHONY: setup cells test clean

setup:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q --upgrade pip
	$(VENV)/bin/pip install -q -e .

# Build every cell, run the template deck, the kit's DRC and LVS, and the cell report.
cells:
	$(UT) build --all
	$(UT) qa
	$(UT) check
	$(UT) report

test:
	$(VENV)/bin/pytest -v --durations=15

clean:
	rm -rf build
