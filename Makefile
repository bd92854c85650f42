# ==============================================================================
# Makefile  Build and test targets of the eucwin ADC
# ==============================================================================

NGSPICE ?= ngspice
PYTHON  ?= python3

BUILD   := build
COSIM   := $(BUILD)/cosim

CAL_RTL := rtl/eucwin_cal_cosim.sv rtl/eucwin_cal.sv

CORNER  ?= tt
RANGE   ?= 0
SEED    ?= 0
SAMPLES ?= 2
CONFIG  := signoff/eucwin.toml

.PHONY: all cosim generated test try sim cal settings signoff clean

all: cosim generated test

# ------------------------------------------------------------------------------
# Calibration controller as a d_cosim library
# ------------------------------------------------------------------------------
# vlnggen names its output after the first argument ending in .v, so with .sv
# sources it writes a bare .so (and _obj_dir), which is renamed here. The
# compiler keeps Verilator's own flags, never -march=native.
cosim: $(COSIM)/eucwin_cal_cosim.so

$(COSIM)/eucwin_cal_cosim.so: $(CAL_RTL)
	rm -rf $(COSIM)
	mkdir -p $(COSIM)
	cd $(COSIM) && $(NGSPICE) -b vlnggen -- \
	    --top-module eucwin_cal_cosim \
	    $(addprefix $(CURDIR)/,$(CAL_RTL)) \
	    > vlnggen.log 2>&1
	test -f $(COSIM)/.so || { cat $(COSIM)/vlnggen.log; exit 1; }
	mv $(COSIM)/.so $@

# ------------------------------------------------------------------------------
# Generated netlists
# ------------------------------------------------------------------------------
generated:
	$(PYTHON) spice/make_core.py > spice/eucwin_core.spice
	$(PYTHON) spice/make_encoder.py > spice/eucwin_encoder.spice
	$(PYTHON) spice/make_outreg.py > spice/eucwin_outreg.spice
	cd benches && $(PYTHON) make_slice_gain.py > slice_gain.sp
	$(PYTHON) benches/make_encoder_codes.py > benches/encoder_codes.sp
	$(PYTHON) benches/make_outreg_capture.py > benches/outreg_capture.sp
	$(PYTHON) benches/make_cal_cosim.py > benches/cal_cosim.sp

# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------
# Each target keeps its runs under OUT, so that runs started side by side
# need only their own OUT.
OUT     ?= build/runs

# The clock generator and the varactor stage at the typical corner: a short
# look at the ADC converting
try: cosim
	signoff sim $(CONFIG) clkgen_phases mpa_gain --corner tt -j 2 --out $(OUT)/try

# The whole ADC at one corner: calibration, then the specification's ramp of
# 0.125 LSB a sample across the window (adc_ramp_full)
sim: cosim
	$(PYTHON) benches/watch.py $(OUT)/sim \
	    signoff sim $(CONFIG) adc_ramp_full --corner $(CORNER) --at window=$(RANGE) --out $(OUT)/sim

# Fifteen slices under SAMPLES mismatch draws of SEED (SEED = 0 gives the
# draws of CI): trims, thresholds before and after. signoff exits 1 when a
# row is unmet, and the table is printed anyway.
cal: cosim
	-$(PYTHON) benches/watch.py $(OUT)/cal \
	    signoff sim $(CONFIG) bank --corner $(CORNER) --samples $(SAMPLES) --seed $(SEED) --out $(OUT)/cal
	cat $(OUT)/cal/spec/bank/*/bank_table.txt

# The bank's thresholds with the trims held, under the simulator options in use
# and under the reference reltol of 1e-4, at tt with two mismatch draws; each
# threshold must agree within 0.02 LSB.
REFERENCE_OPTIONS := method=gear reltol=1e-4 trtol=10 xtrtol=10 rshunt=1e9 klu
RUNS              := spec/settings_check

settings: cosim
	mkdir -p $(BUILD)
	sed 's/^options = .*/options = "$(REFERENCE_OPTIONS)"/' $(CONFIG) > $(BUILD)/settings_reference.toml
	signoff sim $(CONFIG) settings_check --corner tt --samples 2 -j 2 --out $(OUT)/settings
	signoff sim $(BUILD)/settings_reference.toml settings_check --corner tt --samples 2 -j 2 \
	    --out $(OUT)/settings_reference
	for sample in 1 2; do \
	    $(PYTHON) benches/settings_compare.py \
	        $(OUT)/settings_reference/$(RUNS)/tt_sample_$$sample/thresholds.txt \
	        $(OUT)/settings/$(RUNS)/tt_sample_$$sample/thresholds.txt || exit 1; \
	done

signoff: cosim
	signoff run $(CONFIG)

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
# pytest and numpy are all that the tests import beyond the standard library
test:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy pytest
	$(PYTHON) -m pytest -q

clean:
	rm -rf $(COSIM)
