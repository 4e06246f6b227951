# suwid build and checks

PYTHON ?= python3.11
VENV := .venv
HDL21_VENV := .venv-hdl21
SUWID := $(VENV)/bin/suwid
SPEC := specs/slicer.toml
BUILD := build/slicer

.PHONY: all venv hdl21 lut views layout gds signoff crossings test unit clean

all: hdl21 lut signoff

# Python environment
venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# Hdl21 environment that runs the generated slicer_hdl21.py
hdl21: $(HDL21_VENV)/.done
$(HDL21_VENV)/.done:
	$(PYTHON) -m venv $(HDL21_VENV)
	$(HDL21_VENV)/bin/pip install --quiet hdl21==7.0.0 ihp-hdl21==7.0.0
	touch $@

# gm/ID tables of both devices at every process corner, and the mismatch fit
lut: venv
	$(SUWID) lut --device all --corners typ,slow,fast,sf,fs --out build/lut
	$(SUWID) lut --mismatch --out build/lut

# Slicer sized from its spec, and its layout; the planted faults rebuild with views alone, in a copy that
# has its venv and tables
views:
	$(SUWID) size ctcomp --spec $(SPEC) --out $(BUILD)
	$(SUWID) layout $(BUILD)

layout: venv
	$(MAKE) views

# Layout alone, from the sizes already in the build folder
gds:
	$(SUWID) layout $(BUILD)

# Sign-off of what was just built
signoff: layout
	signoff run signoff/slicer.toml

# Offset at both ends of the supply and reference ranges on the extracted netlist, outside CI, and at
# vcm = 0.7 V with 1.14 V and 12 uA, where A1's pair has the least headroom
CROSSINGS := "vdd=1.14 --at iref=8e-6" "vdd=1.26 --at iref=12e-6" "vdd=1.14 --at iref=12e-6 --at vcm=0.7"

crossings: layout
	signoff extract signoff/slicer.toml slicer
	rm -f build/crossings.txt
	status=0; \
	for case in $(CROSSINGS); do \
	  signoff sim signoff/slicer.toml offset --corner tt --samples 40 --at $$case > build/crossing.last || status=1; \
	  cat build/crossing.last >> build/crossings.txt; \
	done; \
	grep -E "^row offset_sigma[:,]" build/crossings.txt; \
	exit $$status

# Unit tests, which size slicers from the tables in build/lut and verify the one in build/slicer
unit: venv hdl21
	$(VENV)/bin/python -m pytest tests

# Tables, the sized slicer and its layout, unit tests, then sign-off, all from source; the verify tests
# run on the slicer just built
test: venv hdl21
	rm -rf build/lut $(BUILD) build/extracted build/signoff
	$(MAKE) lut
	$(MAKE) views
	$(MAKE) unit
	signoff run signoff/slicer.toml

clean:
	rm -rf build
