# LEASH

LEASH sizes, draws and signs off the column-parallel readout that several IHP SG13G2 sensor
chips share. From one spec file it produces the first integrator of a second-order, 17-level
switched-capacitor delta-sigma modulator, retargeted from "An 11 mW 79 dB DR ΔΣ modulator for
ADSL applications" to sg13_hv devices at 3.3 V, and a pixel column, each at the survey (10 MHz)
and slow-scan (2.5 MHz) configurations.

What is built today is the spec file with its invariant check, gm/ID tables of the kit's
sg13_hv devices at every corner, the behavioural loop at both configurations, the integrator's
central cell, the fully differential telescopic OTA with its CMFB amplifier and bias, the first
integrator's schematic around it (sampling and DAC capacitors, switches and their gating), and
the pixel column (two pixels with reset, follower and row select on one line, the column's
current source and its sample switch). All three are sized from the tables at both
configurations into one build/CONFIG/sizes.json, with a section per block, from which LEASH
writes the SPICE netlists, and a report holds the sizing's predictions against simulation.
LEASH draws every layout at both configurations with the kit's own PCells, checks their guard
rings with a rule of its own (`python -m leash guard`), and writes the integrator's extracted
netlist for the sign-off. The integrator and the pixel column are signed off at survey; open
items are listed in signoff/pending.

## Commands

On a fresh machine, from the repository's root:

| Command | What it does |
|---|---|
| `make` | makes the project venv, checks the spec file's invariants, builds the gm/ID tables, sizes the OTA, the integrator's switches and the pixel column at both configurations, runs the behavioural loop, writes the netlists, draws the layouts, writes the integrator's extracted netlist and the predicted-versus-simulated report under build/ |
| `make test` | runs the guard-ring rule on every layout, pytest, `signoff run signoff/integrator_survey.toml` and `signoff run signoff/pixel_column_survey.toml`, prints signoff/pending, then holds the report against the extracted figures |

`bash .ci/run` installs the Debian packages it needs and runs both, recording the time of each
step. After a change to the sizing, `make figures` writes the build's own figures to
doc/figures/, which the documents point at; the tests fail while the committed tables differ
from the build.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 | gm/ID tables, benches and the report, run through spicelib |
| KLayout 0.30, with the IHP SG13G2 PDK under $PDK_ROOT | layout from the SG13_dev PCells, label check |
| Magic and Netgen | extraction and LVS, run by `signoff` |
| `signoff` | the project's sign-off |
| Python 3.11 or newer | the leash package, in a venv with numpy, scipy, spicelib, matplotlib and pytest (requirements.txt); `leash check` needs the standard library only |

Every package the project uses is served by PyPI or Debian, so none is replaced.

## Sign-off

`signoff run signoff/integrator_survey.toml` judges what `make` built: DRC, LVS and extraction
of the layout, and every specification row at three corners and over mismatch on the extracted
netlist (the integrator's from Magic's R and C extraction with its short and supply resistors merged). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failing item stands in signoff/pending with its reason; the block is not signed off then.

The limits in signoff/*.limits.toml and the first part of signoff/pending are copies of the
locked specification and are never edited here.

## Layout of the repository

| Folder | Contents |
|---|---|
| leash/ | the shared core: spec reader, invariants, clock budget, gm/ID tables, kit grid, ngspice runs, netlist helpers, behavioural loop, report, figures, extraction, guard-ring and label checks; leash/layout/ holds the layout helpers |
| leash/ota/, leash/integrator/, leash/pixel/ | one room per block: topology, sizing, netlist and layout |
| specs/ | readout.toml, the spec file of both blocks and both configurations |
| benches/ | ngspice decks of the OTA, the integrator and the pixel column, and the joint bench of column and integrator |
| signoff/ | sign-off configuration, locked limits, pending list |
| views/ | committed views (none yet) |
| doc/ | design description, design review table, CI cost, and the build's figures (doc/figures, generated) |
| tests/ | pytest suites; tests/cases holds own inputs, tests/fixtures files taken from elsewhere, tests/faults the planted faults |
