# dawnotch
PYTHON ?= python3
LO ?= 1.0e9
RANGE ?= hi
TONES ?= 1.0e9:-30,1.06e9:-30
CORE ?= extracted
CHANGES ?= hi:15-lo:15 lo:0-lo:15 hi:0-hi:15
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
export OPENBLAS_NUM_THREADS = 1
export OMP_NUM_THREADS = 1

.PHONY: tb iip3 zeros sizing search bands test install-python layout layout-picture core-netlist extract logic flow model-sweep power-sweep band-change

# Python packages of the benches, model and tests
install-python:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# Whole filter at tt, with the drawn core extracted (CORE=schematic for the schematic core)
tb: install-python $(if $(filter extracted,$(CORE)),core-netlist)
	$(PYTHON) -m dawnotch.tb --lo $(LO) --range $(RANGE) --tones "$(TONES)" --core $(CORE)

# Two-tone run at every corner and three input powers, recorded in runs/iip3.md (needs make core-netlist)
iip3: install-python
	$(PYTHON) -m dawnotch.iip3

zeros: install-python
	$(PYTHON) -m dawnotch.zeros --range $(RANGE) $(if $(BAND),--band $(BAND))

# Ideal-switch sizing of the third rejection attempt, written under build/ unless OUT names a file
sizing: install-python
	$(PYTHON) -m dawnotch.sizing $(if $(OUT),--out $(OUT))

# Sizing search on the model, from model bench runs at every corner (FOLDERS), printed only
search: install-python
	$(PYTHON) -m dawnotch.search $(FOLDERS)

bands: install-python
	$(PYTHON) -m dawnotch.bands

# Supply power at six LOs, tt, extracted core (make core-netlist first)
power-sweep: install-python
	$(PYTHON) -m dawnotch.power --sweep

test: install-python
	$(PYTHON) -m pytest -v tests

# Drawn core: Magic script, then signoff's extraction with the parallel fingers merged
layout:
	rm -f build/layout/core.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl </dev/null
	test -s build/layout/core.gds

core-netlist: layout install-python
	signoff extract layout/extract.toml core
	$(PYTHON) -m dawnotch.extracted build/extracted/core.spice build/layout/core_merged.spice

# DRC and LVS of the drawn core, then its extracted netlist at tt
extract: core-netlist
	signoff run signoff/core.toml --only drc,lvs
	signoff sim signoff/core.toml core_loss --corner tt

# Picture of the drawn core for the README
layout-picture: layout
	$(PYTHON) layout/picture.py build/layout/core.gds doc/layout-core.png

# Control logic: Icarus testbenches, then the stock flow with STA at both corners
logic:
	$(PYTHON) -m dawnotch.logic --bench

flow:
	$(PYTHON) -m dawnotch.flow --bench

# Model over every sub-band at every corner: runs/model-sweep.md and the datasheet's plots
model-sweep: install-python
	$(PYTHON) -m dawnotch.model_sweep $(foreach corner,$(CORNER),--corner $(corner))

# Blocker runs from the section nodes' state at ready after each change, every corner unless CORNER names some
band-change: install-python
	$(PYTHON) -m dawnotch.band_change $(foreach change,$(CHANGES),--change $(change)) $(foreach corner,$(CORNER),--corner $(corner)) $(if $(RECORD),--record $(RECORD))
