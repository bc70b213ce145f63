# ------------------------------------------------------------------------------
# Makefile  Build, test and sign-off targets of Minga
# ------------------------------------------------------------------------------
SIGNOFF ?= signoff
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CONFIGS := signoff/minga.toml signoff/minga_vga.toml signoff/minga_post.toml
JOBS    ?= $(shell nproc)

# Drawn cells and their merged extraction, which every chain bench simulates.
# They are set here because prerequisites are expanded as the rules are read.
LAYOUT_GDS := build/gds/minga_vga.gds build/gds/minga_post.gds
MERGED     := build/merged/minga_vga.spice build/merged/minga_post.spice

# The venv goes first on PATH, because signoff runs each bench's post command
# as plain python3.
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all typical test build model check-stimulus layout implants extract layout-plots pytest signoff plots results \
        records mc10 vref250 vref150 crossings model-params eyes sweep clean

all: typical

# ---- Environment ---------------------------------------------------------------
$(VENV)/.installed: requirements.txt
	/usr/bin/python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

include mk/sizing.mk
$(SIZING_TABLES): $(VENV)/.installed

# ---- Typical acquisition ---------------------------------------------------------
typical: $(VENV)/.installed $(MERGED)
	$(SIGNOFF) sim signoff/minga.toml acquire_8mv acquire_200mv --corner tt --samples 0 \
	    -j 2 --out build/typical

# ---- Build from source -----------------------------------------------------------
# The PWL stimulus is generated and committed, so the build checks that the
# committed files are what the generator writes.
check-stimulus: $(VENV)/.installed
	rm -rf build/stim
	$(PYTHON) py/minga/stimulus.py --out build/stim
	diff -r build/stim benches/stim

build: check-stimulus tables sizing model

# ---- Behavioural model --------------------------------------------------------------
MODEL := build/model/minga_agc.osdi

model: $(MODEL)

$(MODEL): model/minga_agc.va
	mkdir -p build/model
	openvaf model/minga_agc.va -o $@

# ---- Layout -----------------------------------------------------------------------
layout: $(LAYOUT_GDS)

$(LAYOUT_GDS) &: layout/core.py $(VENV)/.installed
	$(PYTHON) layout/core.py --out build/gds

# Enclosure of diffusion and tap by their implant (psd.5a, nsd.5a), which
# neither DRC deck of signoff reports; a miss exits non-zero
implants: $(LAYOUT_GDS)
	$(PYTHON) layout/implants.py $(LAYOUT_GDS)

# Magic's extraction of the drawn cells, taken through their own configurations,
# with parallel fingers merged for the benches of minga.toml, and the wiring
# capacitance of each differential net beside that of its mirror
extract: $(MERGED)

$(MERGED) &: $(LAYOUT_GDS) layout/merge_fingers.py layout/couplings.py
	$(SIGNOFF) extract signoff/minga_vga.toml minga_vga
	$(SIGNOFF) extract signoff/minga_post.toml minga_post
	mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py build/extracted/minga_vga.spice build/merged/minga_vga.spice
	$(PYTHON) layout/merge_fingers.py build/extracted/minga_post.spice build/merged/minga_post.spice
	$(PYTHON) layout/couplings.py $(MERGED)

# Committed pictures of the drawn cells, made from the GDS
layout-plots: $(LAYOUT_GDS)
	$(PYTHON) layout/plot.py build/gds/minga_vga.gds doc/plots/layout_minga_vga.png
	$(PYTHON) layout/plot.py build/gds/minga_post.gds doc/plots/layout_minga_post.png

# ---- Tests ------------------------------------------------------------------------
pytest: $(VENV)/.installed
	$(PYTHON) -m pytest -q tests

signoff: $(VENV)/.installed
	for config in $(CONFIGS); do $(SIGNOFF) run $$config || exit 1; done

test: build layout implants extract pytest signoff

# ---- Datasheet plots ----------------------------------------------------------------
# Reads the typical runs that the target typical leaves in build/typical and the
# curve runs of the records configuration in build/curves.
plots: typical curves
	$(PYTHON) py/minga/plots.py --runs build/typical/spec --curves build/curves --out doc/plots

.PHONY: curves datasheet-plots

# Gain against vc at three corners, the response at maximum gain on both
# netlists, and the gain's modulation by supply tones at two places of vc
curves: $(VENV)/.installed $(MERGED)
	$(SIGNOFF) sim $(RECORDS) gain_curve --corner tt,ss_cold,ff_hot --samples 0 -j 3 \
	    --out build/curves/gain_curve
	$(SIGNOFF) sim $(RECORDS) ac_curve --corner tt,ss_hot --samples 0 -j 2 \
	    --out build/curves/ac_extracted
	$(SIGNOFF) sim $(RECORDS) ac_curve --corner tt,ss_hot --samples 0 -j 2 --schematic \
	    --out build/curves/ac_schematic
	$(SIGNOFF) sim $(RECORDS) supply_gain --corner tt,ss_cold,ff_hot --at vc_place=0.5,1 \
	    --samples 0 -j $(JOBS) --out build/curves/supply_gain

datasheet-plots: plots layout-plots

# README's results tables and the datasheet's characteristics, rewritten from the
# last signoff run of minga.toml
results: $(VENV)/.installed
	$(PYTHON) py/minga/results.py --report build/signoff/minga --readme README.md \
	    --datasheet doc/datasheet.rst

# ---- Recorded runs outside CI -------------------------------------------------------
RECORDS := mk/records.toml

mc10: $(VENV)/.installed $(MERGED)
	$(SIGNOFF) sim signoff/minga.toml acquire_8mv acquire_200mv agc_step --corner tt \
	    --samples 10 -j $(JOBS) --out build/records/mc10

# Both ends of the vref range at every corner
VREF_CORNERS := tt,ss_hot,ss_cold,ff_hot,ff_cold
vref250: $(VENV)/.installed $(MERGED)
	$(SIGNOFF) sim $(RECORDS) acquire_vref250 --corner $(VREF_CORNERS) --samples 0 \
	    -j $(JOBS) --out build/records/vref250

vref150: $(VENV)/.installed $(MERGED)
	$(SIGNOFF) sim $(RECORDS) acquire_vref150 --corner $(VREF_CORNERS) --samples 0 \
	    -j $(JOBS) --out build/records/vref150

# Each block's shortest bench at the crossings of the specified ranges
CROSSING_BENCHES := bias_startup ac_maxgain gain_range offset_loop outbuf_ceiling \
                    acquire_8mv acquire_200mv
crossings: $(VENV)/.installed $(MERGED)
	$(SIGNOFF) sim $(RECORDS) $(CROSSING_BENCHES) \
	    --corner ss_cold,ff_hot_low,ss_cold_rlow,ff_hot_rhigh --samples 0 -j $(JOBS) \
	    --out build/records/crossings

# ---- Records on the Verilog-A model -------------------------------------------------
# The model's parameters are fitted from block runs at each corner (bench
# model_params), and the long runs then go on the model alone. Both steps keep
# to three ngspice runs at once, one thread each.
MODEL_CORNERS := tt ss_cold ff_hot
MODEL_FIT     := build/records/model_params
MODEL_PARAMS  := $(foreach corner,$(MODEL_CORNERS),$(MODEL_FIT)/spec/model_params/$(corner)/model.params)
MODEL_JOBS    := 3
comma         := ,
empty         :=
space         := $(empty) $(empty)

model-params: $(MODEL_PARAMS)

$(MODEL_PARAMS) &: $(VENV)/.installed $(MERGED) $(MODEL) $(RECORDS) py/minga/model_agreement.py \
                   $(wildcard benches/model/*) $(wildcard cells/*.spice)
	$(SIGNOFF) sim $(RECORDS) model_params --corner $(subst $(space),$(comma),$(MODEL_CORNERS)) \
	    --samples 0 -j $(MODEL_JOBS) --out $(MODEL_FIT)

# PRBS-15 eyes at 8 and 200 mVpp at tt, ss_cold and ff_hot
eyes: $(MODEL_PARAMS)
	$(PYTHON) py/minga/model_records.py eyes --params $(MODEL_FIT) --out build/records/eyes

# Acquisition from 8 to 200 mVpp in 2 dB steps at tt
sweep: $(MODEL_PARAMS)
	$(PYTHON) py/minga/model_records.py sweep --params $(MODEL_FIT) --out build/records/sweep

records: mc10 vref250 vref150 crossings eyes sweep

clean:
	rm -rf build
