# suwid build and checks

PYTHON ?= python3.11
VENV := .venv
SUWID := $(VENV)/bin/suwid
SIZES := designs/slicer/sizes.toml
BUILD := build/slicer

.PHONY: all venv lut views layout signoff crossings test unit clean

all: lut signoff

# Python environment
venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# gm/ID tables of both devices at tt, ss and ff, and the mismatch fit
lut: venv
	$(SUWID) lut --device all --corners typ,slow,fast --out build/lut
	$(SUWID) lut --mismatch --out build/lut

# Slicer views from source; the planted faults rebuild with views alone, in a copy that has its venv
views:
	$(SUWID) netlist $(SIZES) --out $(BUILD)
	$(SUWID) layout $(BUILD)

layout: venv
	$(MAKE) views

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

# Unit tests, then views and sign-off from source
unit: venv
	$(VENV)/bin/python -m pytest tests

test: unit
	rm -rf build/lut $(BUILD) build/extracted build/signoff
	$(MAKE) lut
	$(MAKE) signoff

clean:
	rm -rf build
