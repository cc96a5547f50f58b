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

.PHONY: sim test bench pytest signoff pending venv clean drive-long unit

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"
	touch $(PYTHON)

venv: $(PYTHON)

# every bench at tt, then the results table; signoff sim exits 1 on a missed row too,
# so every bench runs and the ones that did not end cleanly are named at the end
sim: $(PYTHON)
	@missed=""; for bench in $(BENCHES); do \
	  signoff sim signoff/pa_driver.toml $$bench --corner tt || missed="$$missed $$bench"; \
	done; \
	$(PYTHON) tools/results_table.py build/signoff || exit 1; \
	if [ -n "$$missed" ]; then echo "sim: a row missed or a run failed in:$$missed (see above)"; exit 1; fi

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

# drive at tt with 250 ns levels beside the 50 ns run, kept out of CI for its length
drive-long: $(PYTHON)
	rm -rf build/drive_long && mkdir -p build/drive_long
	cp -r circuits benches models signoff pyproject.toml build/drive_long/
	sed -i 's/^\.param level=50n/.param level=250n/' build/drive_long/benches/drive_levels.inc
	sed -i '/^deck = "benches\/drive.sp"/a minutes = 180' build/drive_long/signoff/pa_driver.toml
	cd build/drive_long && signoff sim signoff/pa_driver.toml drive --corner tt

# a block's unit bench in plain ngspice, e.g. make unit UNIT=balun_out_z CORNER=ss_hot
unit: $(PYTHON)
	@test -n "$(UNIT)" || { echo "usage: make unit UNIT=balun_out_z CORNER=tt"; exit 2; }
	$(PYTHON) tools/run_unit.py $(UNIT) --corner $(CORNER) $(foreach param,$(PARAMS),--param $(param))
