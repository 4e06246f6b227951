# suwid build and checks

PYTHON ?= python3.11
VENV := .venv
HDL21_VENV := .venv-hdl21
SUWID := $(VENV)/bin/suwid
SPEC := specs/slicer.toml
BUILD := build/slicer
RF_GM_SPEC := specs/rf_gm.toml
RF_GM_BUILD := build/rf_gm

.PHONY: all venv hdl21 lut fit_check views layout gds rf_gm proof signoff crossings trip_check margins rf_gm_crossings rf_gm_loops \
        test unit clean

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

# Mismatch fit against 2000 diode pairs at each of three geometries that it does not use, outside CI; it fails
# when a run fails or a gap is over 3%, and needs the tables and fit of make lut
fit_check: venv
	$(SUWID) lut --fit-check --out build/lut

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

# RF transconductor sized from its spec; it has no layout before the next release
rf_gm: venv
	$(SUWID) size gmin --spec $(RF_GM_SPEC) --out $(RF_GM_BUILD)

# Predicted gm, current and offset sigma of both blocks against ngspice, 1000 offset samples each
proof:
	status=0; \
	$(SUWID) proof $(BUILD) || status=1; \
	$(SUWID) proof $(RF_GM_BUILD) || status=1; \
	exit $$status

# Sign-off of what was just built, both blocks run whole
signoff: layout rf_gm
	status=0; \
	signoff run signoff/slicer.toml || status=1; \
	signoff run signoff/rf_gm.toml || status=1; \
	exit $$status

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

# Trip point of the bounded loop against nested DC sweeps of the same sample, on the extracted slicer at every
# corner and over 20 mismatch samples at tt, outside CI
trip_check: layout
	signoff extract signoff/slicer.toml slicer
	signoff sim signoff/slicer_trip.toml trip --out build/trip_check > build/trip_check.txt; \
	status=$$?; grep -E "^row trip_agreement" build/trip_check.txt; exit $$status

# The rows of the project's own that the slicer does not meet yet, on the extracted slicer, outside CI: the input
# step at the enable edges at every corner, and the offset at vcm = 0.7 V over 200 samples at ff_hot and ss_hot,
# at the nominal supply and reference and at their low ends. signoff sim exits 1 on a missed row and 2 on a run
# that failed; the target exits with the higher of the two runs' statuses.
margins: layout
	signoff extract signoff/slicer.toml slicer
	signoff sim signoff/slicer_margins.toml pd_step --out build/margins > build/margins.txt; \
	status=$$?; \
	signoff sim signoff/slicer_margins.toml offset --corner ff_hot,ss_hot --out build/margins_offset \
	  >> build/margins.txt; \
	offset=$$?; [ $$offset -gt $$status ] && status=$$offset; \
	grep -E "^row (pd_input_step|offset_sigma_hot)" build/margins.txt; exit $$status

# Gm and supply benches of the transconductor with the passives set against the transistors, at both ends of
# the supply, outside CI. A missed row is only recorded in the report; a failed run, a missing figure or a
# netlist that changed between cases fails the target. signoff sim exits 1 on a missed row, so only a higher
# status counts as a failed run.
RF_GM_CROSSINGS := ss_hot_bcs ss_cold_bcs ff_hot_wcs ff_cold_wcs
RF_GM_SUPPLIES := 1.14 1.26
RF_GM_RUNS := $(RF_GM_BUILD)/crossings

rf_gm_crossings: rf_gm
	rm -rf $(RF_GM_RUNS) $(RF_GM_BUILD)/crossings.txt
	mkdir -p $(RF_GM_RUNS)
	status=0; \
	for corner in $(RF_GM_CROSSINGS); do \
	  for vdd in $(RF_GM_SUPPLIES); do \
	    run=$(RF_GM_RUNS)/$${corner}_$$vdd; \
	    echo "rf_gm_crossings: $$corner at $$vdd V"; \
	    signoff sim signoff/rf_gm_crossings.toml gm supply --corner $$corner --schematic --at vdd=$$vdd -j 2 \
	      --out $$run > $$run.txt; \
	    code=$$?; \
	    grep -E "^(gm|supply) " $$run.txt; \
	    { echo "case $$corner vdd=$$vdd"; grep -is "^XM1P " $$run/netlists/rf_gm.schematic.spice; \
	      cat $$run.txt; echo; } >> $(RF_GM_BUILD)/crossings.txt; \
	    if [ $$code -gt 1 ] || grep -q ", not measured:" $$run.txt \
	        || ! grep -Eq "^gm $$corner vdd=$$vdd: gm_ms=[0-9]" $$run.txt \
	        || ! grep -Eq "^supply $$corner vdd=$$vdd: idd_half_ua=[-0-9]" $$run.txt; then \
	      echo "rf_gm_crossings: $$corner at $$vdd V failed or printed no figure, see $$run.txt" >&2; \
	      status=1; \
	    fi; \
	  done; \
	done; \
	if [ $$(for copy in $(RF_GM_RUNS)/*/netlists/rf_gm.schematic.spice; do cksum < $$copy; done | sort -u | wc -l) -gt 1 ]; then \
	  echo "rf_gm_crossings: $(RF_GM_BUILD)/rf_gm.spice changed while the cases ran" >&2; \
	  status=1; \
	fi; \
	echo "rf_gm_crossings: wrote $(RF_GM_BUILD)/crossings.txt"; \
	exit $$status

# Replica loop gain and start-up from zero of the transconductor at every corner and supply end, outside CI
rf_gm_loops: rf_gm
	$(PYTHON) src/suwid/rf_gm_loops.py

# Unit tests, which size slicers from the tables in build/lut, verify the one in build/slicer and read the
# transconductor in build/rf_gm; one worker a core, each test file whole on one worker so that its fixtures run once
unit: venv hdl21
	$(VENV)/bin/python -m pytest tests -n auto --dist loadfile

# Tables, the sized slicer and its layout, the sized transconductor, unit tests, the tool proof of both blocks,
# then sign-off of both, all from source; the verify tests run on the slicer just built
test: venv hdl21
	rm -rf build/lut $(BUILD) $(RF_GM_BUILD) build/extracted build/signoff
	$(MAKE) lut
	$(MAKE) views
	$(MAKE) rf_gm
	$(MAKE) unit
	status=0; \
	$(MAKE) proof || status=1; \
	signoff run signoff/slicer.toml || status=1; \
	signoff run signoff/rf_gm.toml || status=1; \
	exit $$status

clean:
	rm -rf build
