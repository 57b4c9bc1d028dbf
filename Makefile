# LEASH build: invariants, behavioural loop, and the sizes, netlists and layouts of the survey configuration.
CONFIG ?= survey
BUILD := build/$(CONFIG)
SPEC := specs/readout.toml
VENV ?= .venv
PYTHON := $(VENV)/bin/python
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all check tables loop sizes netlist gds venv test clean

all: check tables loop netlist gds

# project venv with the pinned packages
venv: $(VENV)/.installed
$(VENV)/.installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# the spec file's invariants, before anything is sized
check: build/check.txt
build/check.txt: $(SPEC) leash/spec.py leash/check.py leash/clock.py leash/grid.py
	@mkdir -p $(@D)
	python3 -m leash check $(SPEC) > $@.part && mv $@.part $@
	@cat $@

# gm/ID tables at every corner of the spec file
tables: build/gmid/tables.done
build/gmid/tables.done: build/check.txt $(VENV)/.installed leash/gmid.py leash/spice.py
	$(PYTHON) -m leash tables $(SPEC)
	touch $@

loop: build/survey/loop.md build/slow_scan/loop.md
build/%/loop.md: build/check.txt $(VENV)/.installed leash/loop.py leash/sizing.py signoff/integrator_survey.limits.toml
	$(PYTHON) -m leash loop $(SPEC) --config $*

sizes: $(BUILD)/sizes.json
netlist: $(BUILD)/netlist/ota.spice
gds: $(BUILD)/gds/ota.gds

$(BUILD)/sizes.json: build/check.txt $(VENV)/.installed leash/sizing.py leash/ota.py leash/grid.py
	$(PYTHON) -m leash size --config $(CONFIG)

$(BUILD)/netlist/ota.spice: $(BUILD)/sizes.json leash/netlist.py
	$(PYTHON) -m leash netlist --config $(CONFIG)

$(BUILD)/gds/ota.gds: $(BUILD)/sizes.json leash/ota.py $(wildcard leash/layout/*.py)
	@mkdir -p $(@D)
	klayout -zz -r leash/layout/ota.py -rd sizes=$(BUILD)/sizes.json -rd out=$@

# pytest, then the whole sign-off; OPEN passes, FAIL stops
test: all
	OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q
	@status=0; signoff run signoff/integrator_survey.toml || status=$$?; \
	echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending; exit $$status

clean:
	rm -rf build
