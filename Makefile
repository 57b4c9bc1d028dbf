# LEASH build: sizes, netlists and layouts of the survey configuration.
CONFIG ?= survey
BUILD := build/$(CONFIG)
VENV ?= .venv
PYTHON ?= $(if $(wildcard $(VENV)/bin/python),$(VENV)/bin/python,python3)
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all sizes netlist gds venv test signoff clean

all: gds

sizes: $(BUILD)/sizes.json
netlist: $(BUILD)/netlist/ota.spice
gds: $(BUILD)/gds/ota.gds

$(BUILD)/sizes.json: leash/sizing.py leash/ota.py leash/grid.py
	$(PYTHON) -m leash size --config $(CONFIG)

$(BUILD)/netlist/ota.spice: $(BUILD)/sizes.json leash/netlist.py
	$(PYTHON) -m leash netlist --config $(CONFIG)

$(BUILD)/gds/ota.gds: $(BUILD)/sizes.json $(wildcard leash/layout/*.py)
	@mkdir -p $(@D)
	klayout -zz -r leash/layout/ota.py -rd sizes=$(BUILD)/sizes.json -rd out=$@

clean:
	rm -rf build
