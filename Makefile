# gatesplit-driver: benches, tests and sign-off

VENV := .venv
PYTHON := $(VENV)/bin/python
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export MPLCONFIGDIR := $(CURDIR)/build/matplotlib
export MPLBACKEND := Agg

CONFIGS := $(wildcard signoff/*.toml)
SIGNED := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := drive band sparam startup ringing quiescent model
CORNER ?= tt

.PHONY: sim test bench pytest signoff pending venv clean drive-long twotone unit crossings layout layout-png conventional conventional-png crossings-drive \
	touchstone sparams-png drive-png ofdm

$(PYTHON): pyproject.toml
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --no-cache-dir --upgrade pip
	$(PYTHON) -m pip install --quiet --no-cache-dir -e ".[test]"
	touch $(PYTHON)

venv: $(PYTHON)

# every bench at tt side by side, one ngspice at a time each, then the results
# table; signoff sim exits 1 on a missed row too, so -k lets every bench finish
# and the ones that did not end cleanly are named at the end
sim: $(PYTHON) layout
	@rm -f build/sim-missed; \
	$(MAKE) --no-print-directory -k -j$(words $(BENCHES)) $(addprefix sim-,$(BENCHES)); \
	$(PYTHON) tools/results_table.py build/signoff || exit 1; \
	if [ -s build/sim-missed ]; then echo "sim: a row missed or a run failed in:$$(cat build/sim-missed) (see above)"; exit 1; fi

sim-%:
	@signoff sim signoff/pa_driver.toml $* --corner tt -j 1 || { echo " $*" >> build/sim-missed; exit 1; }

bench: $(PYTHON) layout
	@test -n "$(BENCH)" || { echo "usage: make bench BENCH=drive CORNER=tt"; exit 2; }
	signoff sim signoff/pa_driver.toml $(BENCH) --corner $(CORNER)

pytest: $(PYTHON)
	$(PYTHON) benches/levels.py --check
	$(PYTHON) -m pytest -q

# the drawn power cell; signoff reads the GDS, so every run draws it first
KLAYOUT_PATH := $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

layout: build/extracted/power_cell_merged.spice

build/gds/power_cell.gds: layout/power_cell.py circuits/power_cell.sp
	@mkdir -p $(@D)
	klayout -zz -r layout/power_cell.py -rd out=$@

# the committed picture of the drawn cell
layout-png: build/gds/power_cell.gds
	klayout -zz -r tools/plot_layout.py -rd gds=$< -rd png=doc/power_cell_layout.png

# Magic's netlist with its fingers merged, which the benches simulate
build/extracted/power_cell_merged.spice: build/gds/power_cell.gds tools/merge_fingers.py circuits/power_cell.sp $(PYTHON)
	signoff extract signoff/power_cell.toml -D merged= --out build/signoff/extract power_cell
	$(PYTHON) tools/merge_fingers.py build/extracted/power_cell.spice $@ --names circuits/power_cell.sp

signoff: $(PYTHON) layout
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
drive-long: $(PYTHON) layout
	rm -rf build/drive_long && mkdir -p build/drive_long/build
	cp -r circuits benches models signoff pyproject.toml build/drive_long/
	cp -r build/gds build/extracted build/drive_long/build/
	sed -i 's/^\.param level=50n/.param level=250n/' build/drive_long/benches/drive_levels.inc
	sed -i '/^deck = "benches\/drive.sp"/a minutes = 180' build/drive_long/signoff/pa_driver.toml
	cd build/drive_long && signoff sim signoff/pa_driver.toml drive --corner tt

# Two-tone IM3 of the transistors at tt beside the envelope model's, kept out of CI.
# The model bench's drive table sets the tone level for a model output 10 dB below
# P1dB. The two-tone bench runs in a copy, since CI runs every bench the project lists.
# TWOTONE_SPACING=10e6 runs the tones 10 MHz apart, in a folder of its own.
TWOTONE_SPACING ?= 2e6
TWOTONE := build/twotone_$(TWOTONE_SPACING)
TWOTONE_TABLE := $(TWOTONE)/model/spec/model/tt/sweep.csv

twotone: $(PYTHON) layout
	rm -rf $(TWOTONE) && mkdir -p $(TWOTONE)/build
	signoff sim signoff/pa_driver.toml model --corner tt --out $(TWOTONE)/model
	cp -r circuits benches models signoff pyproject.toml $(TWOTONE)/
	cp -r build/gds build/extracted $(TWOTONE)/build/
	printf '\n[[bench]]\nname = "twotone"\ndeck = "benches/twotone.sp"\npost = "python3 benches/twotone_post.py"\n' \
	  >> $(TWOTONE)/signoff/pa_driver.toml
	$(PYTHON) tools/twotone_record.py level $(TWOTONE_TABLE) $(TWOTONE)/benches/twotone_tone.inc
	sed -i 's/^\.param tone_spacing=.*/.param tone_spacing=$(TWOTONE_SPACING)/' $(TWOTONE)/benches/twotone.sp
	cd $(TWOTONE) && signoff sim signoff/pa_driver.toml twotone --corner tt --out build/run
	$(PYTHON) tools/twotone_record.py record $(TWOTONE_TABLE) $(TWOTONE)/build/run/spec/twotone/tt $(TWOTONE)/record.txt

# The datasheet's reference: the same chain as a conventional cascode, every CG
# gate on VCG1 through 33 ohm, drive on the schematics at CORNER, kept out of CI
CONVENTIONAL := build/conventional

conventional: $(PYTHON)
	rm -rf $(CONVENTIONAL)_$(CORNER) && mkdir -p $(CONVENTIONAL)_$(CORNER)
	cp -r circuits benches models signoff pyproject.toml $(CONVENTIONAL)_$(CORNER)/
	$(PYTHON) tools/conventional.py $(CONVENTIONAL)_$(CORNER)/circuits/power_cell.sp
	cd $(CONVENTIONAL)_$(CORNER) && signoff sim signoff/pa_driver.toml drive --corner $(CORNER) --schematic -j 1 --out build/run

# the conventional copy beside the split and tied curves, both on the schematics;
# SCHEMATIC_RUNS holds the drive runs of signoff sim ... --schematic at tt
SCHEMATIC_RUNS ?= build/schematic/spec/drive

conventional-png: $(PYTHON)
	$(PYTHON) tools/plot_drive.py $(SCHEMATIC_RUNS)/tt --modes split tied \
	  --reference $(CONVENTIONAL)_tt/build/run/spec/drive/tt \
	  --run "signoff sim signoff/pa_driver.toml drive --schematic, make conventional" --out doc/drive_conventional.png

# a block's unit bench in plain ngspice, e.g. make unit UNIT=balun_out_z CORNER=ss_hot
unit: $(PYTHON) layout
	@test -n "$(UNIT)" || { echo "usage: make unit UNIT=balun_out_z CORNER=tt"; exit 2; }
	$(PYTHON) tools/run_unit.py $(UNIT) --corner $(CORNER) $(foreach param,$(PARAMS),--param $(param))

# each block's shortest unit bench at the four corners and at the crossings of
# benches/crossings.toml, then the whole chain's sparam at the same eight, three
# runs at a time and kept out of CI; one log a run in build/crossings/CORNER
CROSSING_BENCHES := bias_ref_startup cg_bias_op predriver_ac power_cell_cin power_cell_drive balun_out_z
CROSSING_CORNERS := tt ss_hot ss_cold ff_cold $(shell sed -n 's/^name = "\(.*\)"$$/\1/p' benches/crossings.toml)
CROSSING_LOGS := $(foreach corner,$(CROSSING_CORNERS),$(foreach bench,$(CROSSING_BENCHES),build/crossings/$(corner)/$(bench).log))
CROSSING_CHAIN := build/crossings/chain

crossings: $(PYTHON)
	rm -rf build/crossings
	$(MAKE) --no-print-directory -k -j3 $(CROSSING_LOGS) $(foreach corner,$(CROSSING_CORNERS),build/crossings/$(corner)/sparam.log)

# run_unit's log is copied, with its message appended when it fails
build/crossings/%.log:
	@mkdir -p $(@D)
	@rm -f build/unit/$(*F)_$(*D)/run.log
	@echo "== $(*F) at $(*D)"
	@$(PYTHON) tools/run_unit.py $(*F) --corner $(*D) $(if $(filter predriver_%,$(*F)),--param ibpd=200u) \
	  >/dev/null 2>$@.err; status=$$?; \
	  cat build/unit/$(*F)_$(*D)/run.log $@.err > $@ 2>/dev/null; cat $@.err; rm -f $@.err; \
	  exit $$status

# The crossings go into a copy of the limits file as corners, since signoff
# takes corners from its configuration alone. The copy is no sign-off. Each
# corner gets its own --out, because signoff refuses a second run in a folder.
$(CROSSING_CHAIN)/signoff/pa_driver.toml: build/extracted/power_cell_merged.spice
	@mkdir -p $(CROSSING_CHAIN)/build
	@cp -r circuits benches models signoff pyproject.toml $(CROSSING_CHAIN)/
	@cp -r build/gds build/extracted $(CROSSING_CHAIN)/build/
	@sed 's/^\[\[crossing\]\]$$/[[corner]]/' benches/crossings.toml >> $(CROSSING_CHAIN)/signoff/pa_driver.limits.toml

# drive and band at every crossing of tt, ss and ff with 3.0 and 3.6 V and
# -40 and 85 C that neither signoff/pa_driver.limits.toml nor signoff/crossings.toml
# runs, three runs at a time and kept out of CI like the rest
DRIVE_CROSSINGS := tt_cold_3v0 tt_cold_3v6 tt_hot_3v6 ss_cold_3v6 ss_hot_3v6 ff_cold_3v0

crossings-drive: $(PYTHON) $(CROSSING_CHAIN)/signoff/pa_driver.toml
	$(MAKE) --no-print-directory -k -j3 $(foreach corner,$(DRIVE_CROSSINGS),build/crossings/$(corner)/drive.log build/crossings/$(corner)/band.log)

# one chain bench, $(1), at a corner or crossing in the chain copy
define chain_bench
	@mkdir -p $(@D)
	@echo "== $(1) at $*"
	@cd $(CROSSING_CHAIN) && signoff sim signoff/pa_driver.toml $(1) --corner $* -j 1 --out build/$(1)_$* \
	  > $(CURDIR)/$@ 2>&1; \
	  status=$$?; grep '^$(1)' $(CURDIR)/$@; exit $$status
endef

build/crossings/%/drive.log: $(CROSSING_CHAIN)/signoff/pa_driver.toml
	$(call chain_bench,drive)

build/crossings/%/sparam.log: $(CROSSING_CHAIN)/signoff/pa_driver.toml
	$(call chain_bench,sparam)

build/crossings/%/band.log: $(CROSSING_CHAIN)/signoff/pa_driver.toml
	$(call chain_bench,band)

# Touchstone files of the sparam bench at the corners of the limits file, split and tied,
# two runs at a time and kept out of CI; one log a run in build/touchstone
LIMIT_CORNERS := tt ss_hot ss_cold ff_cold

touchstone: $(PYTHON) layout
	rm -rf build/touchstone
	$(MAKE) --no-print-directory -k -j2 $(LIMIT_CORNERS:%=build/touchstone/%.log)
	$(PYTHON) tools/touchstone.py $(foreach corner,$(LIMIT_CORNERS),build/touchstone/$(corner)/spec/sparam/$(corner)) \
	  --out build/touchstone

build/touchstone/%.log:
	@mkdir -p $(@D)
	@echo "== sparam at $*"
	@signoff sim signoff/pa_driver.toml sparam --corner $* --samples 0 -j 1 --out build/touchstone/$* > $@ 2>&1 \
	  || { tail -n 20 $@; exit 1; }

# the datasheet's plot of the Touchstone files above
sparams-png: $(PYTHON)
	$(PYTHON) tools/plot_sparams.py build/touchstone doc/sparams.png --corners $(LIMIT_CORNERS)

# the datasheet's drive plots, at tt and the four corners, from the drive runs
# that make signoff leaves; DRIVE_RUNS=... draws those of another run
DRIVE_RUNS ?= build/signoff/pa_driver/spec/drive

drive-png: $(PYTHON)
	$(PYTHON) tools/plot_drive.py $(DRIVE_RUNS)/tt --modes split tied --out doc/drive_tt.png
	$(PYTHON) tools/plot_drive.py $(LIMIT_CORNERS:%=$(DRIVE_RUNS)/%) --modes split --out doc/drive_corners.png

# the 802.11ah OFDM record through the envelope model, from the model bench's own
# drive table at each corner, two runs at a time and kept out of CI. A failed or
# missed model run is named at the end; the record still needs every table.

ofdm: $(PYTHON) layout
	rm -rf build/ofdm
	@$(MAKE) --no-print-directory -k -j2 $(foreach corner,$(LIMIT_CORNERS),build/ofdm/$(corner).log); \
	  status=$$?; \
	  $(PYTHON) tools/ofdm_record.py $(foreach corner,$(LIMIT_CORNERS),--table $(corner)=build/ofdm/$(corner)/spec/model/$(corner)/sweep.csv) \
	    --out build/ofdm --plot doc/ofdm_spectrum.png || exit 1; \
	  if [ $$status -ne 0 ]; then echo "ofdm: a model run failed or missed a row (see build/ofdm/CORNER.log)"; exit 1; fi

build/ofdm/%.log:
	@mkdir -p $(@D)
	@echo "== model at $*"
	@signoff sim signoff/pa_driver.toml model --corner $* --samples 0 -j 1 --out build/ofdm/$* > $@ 2>&1; \
	  status=$$?; tail -n 8 $@; exit $$status
