# LEASH build: invariants, gm/ID tables, sizing of the OTA, the integrator's switches and the pixel column at both configurations,
# behavioural loop, netlists, layouts, the integrator's extraction and the predicted-versus-simulated report.
SPEC := specs/readout.toml
VENV ?= .venv
PYTHON := $(VENV)/bin/python
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all check tables loop sizes netlist gds extracted report figures venv test clean

all: check tables loop netlist gds extracted report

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
build/%/loop.md: build/%/sizes.json leash/loop.py signoff/integrator_survey.limits.toml
	$(PYTHON) -m leash loop $(SPEC) --config $* --sizes build/$*/sizes.json

sizes: build/survey/sizes.json build/slow_scan/sizes.json
netlist: build/survey/netlist/ota.spice build/slow_scan/netlist/ota.spice \
         build/survey/netlist/integrator.spice build/slow_scan/netlist/integrator.spice \
         build/survey/netlist/pixel_column.spice build/slow_scan/netlist/pixel_column.spice \
         build/survey/netlist/levels.spice build/slow_scan/netlist/levels.spice
LAYOUTS := build/survey/gds/ota.gds build/survey/gds/integrator.gds build/slow_scan/gds/ota.gds \
           build/slow_scan/gds/integrator.gds build/survey/gds/pixel_column.gds build/slow_scan/gds/pixel_column.gds
gds: $(LAYOUTS)

SIZING := build/gmid/tables.done leash/ota/sizing.py leash/ota/topology.py leash/integrator/settling.py \
          leash/integrator/sizing.py leash/integrator/states.py leash/pixel/sizing.py leash/pixel/topology.py \
          leash/grid.py leash/gmid.py leash/__main__.py
build/survey/sizes.json: $(SIZING)
	$(PYTHON) -m leash size $(SPEC) --config survey

# slow-scan keeps survey's pair area at least
build/slow_scan/sizes.json: build/survey/sizes.json $(SIZING)
	$(PYTHON) -m leash size $(SPEC) --config slow_scan --floor build/survey/sizes.json

# one run writes every netlist
build/%/netlist/ota.spice build/%/netlist/integrator.spice build/%/netlist/pixel_column.spice \
build/%/netlist/levels.spice: build/%/sizes.json leash/netlist.py leash/ota/netlist.py leash/integrator/netlist.py \
                              leash/pixel/netlist.py
	$(PYTHON) -m leash netlist --config $*

# The kit's PCell library writes and deletes a fixed file in the temporary folder as it loads,
# so two KLayout runs at once (the sign-off's planted faults build side by side) can remove it
# under each other: each run gets a temporary folder of its own.
build/%/gds/ota.gds: build/%/sizes.json leash/ota/topology.py leash/ota/layout.py leash/layout/draw.py leash/layout/rows.py
	@mkdir -p $(@D)/tmp
	TMPDIR=$(@D)/tmp klayout -zz -r leash/ota/layout.py -rd sizes=build/$*/sizes.json -rd out=$@

# the integrator from its netlist, with the OTA's layout placed whole
build/%/gds/integrator.gds: build/%/netlist/integrator.spice build/%/gds/ota.gds leash/integrator/layout.py \
                            leash/layout/schematic.py leash/layout/rows.py leash/layout/draw.py
	@mkdir -p $(@D)/tmp
	TMPDIR=$(@D)/tmp klayout -zz -r leash/integrator/layout.py -rd netlist=$< -rd ota=build/$*/gds/ota.gds -rd out=$@

# the pixel column from its netlist
build/%/gds/pixel_column.gds: build/%/netlist/pixel_column.spice leash/pixel/layout.py leash/pixel/topology.py \
                              leash/layout/schematic.py leash/layout/rows.py leash/layout/draw.py
	@mkdir -p $(@D)/tmp
	TMPDIR=$(@D)/tmp klayout -zz -r leash/pixel/layout.py -rd netlist=$< -rd out=$@

# the integrator's extracted netlist for the sign-off: Magic's R and C extraction, by signoff, with
# the short and supply resistors merged (leash.extraction)
extracted: build/survey/extracted/integrator.spice
build/survey/extracted/integrator.spice: build/survey/gds/integrator.gds build/survey/netlist/integrator.spice \
                                         build/survey/netlist/ota.spice leash/extraction.py
	signoff extract signoff/integrator_layout_survey.toml integrator
	$(PYTHON) -m leash extracted build/extracted/integrator.spice $@

# the build's own figures as tables for the documents, committed under doc/figures; not part of
# all, so that the tests compare the build with the committed tables
figures: doc/figures/survey.rst doc/figures/slow_scan.rst
doc/figures/%.rst: build/%/sizes.json build/%/loop.md build/%/netlist/ota.spice build/%/netlist/pixel_column.spice \
                   leash/figures.py
	$(PYTHON) -m leash figures --config $*

# predicted figures against the schematic (and the extracted netlist, once signoff has run)
report: build/survey/report.md build/slow_scan/report.md
build/%/report.md: build/%/netlist/ota.spice leash/report.py leash/ota/sizing.py $(wildcard benches/ota_*.sp) $(SPEC)
	$(PYTHON) -m leash report --config $*

# the guard-ring rule on every layout, pytest, the whole sign-off, then the report against the
# extracted figures; OPEN passes, FAIL stops
test: all
	$(PYTHON) -m leash guard $(LAYOUTS)
	OMP_NUM_THREADS=1 $(PYTHON) -m pytest -q
	@status=0; signoff run signoff/integrator_survey.toml || status=$$?; \
	signoff run signoff/pixel_column_survey.toml || status=$$?; \
	echo "signoff/pending:"; grep -vE '^\s*(#|$$)' signoff/pending; \
	if [ $$status -eq 0 ]; then $(PYTHON) -m leash report --config survey --extracted || status=$$?; fi; \
	exit $$status

clean:
	rm -rf build
