# suwid build and checks

PYTHON ?= python3.11
VENV := .venv
SUWID := $(VENV)/bin/suwid
SIZES := designs/slicer/sizes.toml
BUILD := build/slicer

.PHONY: all venv netlist layout signoff test unit clean

all: signoff

# Python environment
venv: $(VENV)/.done
$(VENV)/.done: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --upgrade pip
	$(VENV)/bin/pip install --quiet -e ".[test]"
	touch $@

# Slicer views from source
netlist: venv
	$(SUWID) netlist $(SIZES) --out $(BUILD)

layout: netlist
	$(SUWID) layout $(BUILD)

# Sign-off of what was just built
signoff: layout
	signoff run signoff/slicer.toml

# Unit tests, then views and sign-off from source
unit: venv
	$(VENV)/bin/python -m pytest tests

test: unit
	rm -rf $(BUILD) build/extracted build/signoff
	$(MAKE) signoff

clean:
	rm -rf build
