# gatesplit-driver: benches, tests and sign-off

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export MPLBACKEND := Agg

CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := drive band sparam startup ringing quiescent
CORNER ?= tt

.PHONY: sim test bench pytest signoff pending venv clean

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"
	touch $(PYTHON)

venv: $(PYTHON)

# every bench at tt, then the results table
sim: $(PYTHON)
	@for bench in $(BENCHES); do \
	  signoff sim signoff/pa_driver.toml $$bench --corner tt || exit 1; \
	done
	@$(PYTHON) tools/results_table.py build/signoff

bench: $(PYTHON)
	@test -n "$(BENCH)" || { echo "usage: make bench BENCH=drive CORNER=tt"; exit 2; }
	signoff sim signoff/pa_driver.toml $(BENCH) --corner $(CORNER)

pytest: $(PYTHON)
	$(PYTHON) benches/levels.py --check
	$(PYTHON) -m pytest -q

signoff: $(PYTHON)
	@for config in $(SIGNED); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# what CI runs
test: pytest signoff pending

clean:
	rm -rf build
