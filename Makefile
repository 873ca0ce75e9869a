PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RAMP_RUN := build/signoff/mdac.sim.ramp/spec/ramp/tt
# klayout.db: the EDA python where there is one, else the one that pip installed it into
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all requirements gds extracted layout-plot parasitics test pytest signoff demo datasheet linearity crossings flow cm-hold clean

all: build/mdac_seq.vvp extracted

# what the tests, the plots and the layout import, into the python that runs them
requirements:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

build/mdac_seq.vvp: rtl/mdac_seq.sv
	@mkdir -p build
	iverilog -g2012 -s mdac_seq -o $@ $<

# the layout takes a second, so it is drawn anew every time (a planted fault patches the script)
gds:
	$(LAYOUT_PYTHON) layout/ota.py build/gds/ota.gds

# the stage's benches simulate the extracted OTA with its parallel fingers merged (signoff/mdac.toml)
extracted: gds
	signoff extract signoff/ota.toml ota
	$(PYTHON) scripts/merge_fingers.py build/extracted/ota.spice build/extracted/ota_merged.spice

layout-plot: gds
	$(LAYOUT_PYTHON) scripts/plot_layout.py build/gds/ota.gds doc/ota_layout.png --width 400

# the extracted OTA's capacitance on both halves of each differential pair, into runs/ota_parasitics.md;
# a pair over the limit is recorded there and fails the target
parasitics: gds
	signoff extract signoff/ota.toml ota
	@status=0; $(PYTHON) scripts/parasitics.py build/extracted/ota.spice --commit $$(git rev-parse --short HEAD) \
	  > build/ota_parasitics.md || status=$$?; \
	if [ -s build/ota_parasitics.md ]; then mv build/ota_parasitics.md runs/ota_parasitics.md; fi; exit $$status

test: requirements all pytest signoff

pytest: requirements
	$(PYTHON) -m pytest -q tests

# every configuration runs whole; make fails if any ends in SIGNOFF FAIL or ERROR
signoff: all
	@status=0; for config in $(CONFIGS); do \
	  signoff run $$config || status=1; \
	done; exit $$status

demo: requirements all
	signoff sim signoff/mdac.toml ramp --corner tt --samples 0
	$(PYTHON) scripts/plot_ramp.py $(RAMP_RUN)/points.txt doc/ramp_tt.png

# doc/datasheet.md and its curves, from a whole signoff run of both configurations
BUILD ?= build/signoff
datasheet:
	$(PYTHON) scripts/plot_settle.py $(BUILD)/mdac doc/settle_step.png
	$(PYTHON) scripts/plot_loop.py $(BUILD)/mdac doc/loop_gain.png
	$(PYTHON) scripts/plot_comp.py $(BUILD)/mdac doc/comp_thresholds.png
	$(PYTHON) scripts/plot_ramp.py $(BUILD)/mdac/spec/ramp/tt/points.txt doc/ramp_tt.png
	$(PYTHON) scripts/datasheet.py $(BUILD)/mdac $(BUILD)/ota

# the model over a dense ramp with each corner's parameters from the model bench of a whole signoff run
linearity:
	@mkdir -p build
	$(PYTHON) scripts/linearity.py $(BUILD)/mdac --points 4096 > build/linearity.md
	mv build/linearity.md runs/linearity.md

JOBS ?= 2

# The hold offsets of benches/cm_hold.inc from 40 conversions of the extracted stage at every corner, then the
# gain bench with them, whose output CM in P2 tests/test_cm_hold.py holds against the running stage's.
# 11 to 27 minutes on 2 cores so far.
CM_HOLD_STAGE = signoff sim signoff/mdac.toml cm_hold --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j $(JOBS) --out build/cm_hold/stage
CM_HOLD_BENCHES = signoff sim signoff/mdac.toml gain --corner tt,ss_hot,ss_cold,ff_cold --samples 0 -j $(JOBS) --out build/cm_hold/gain
cm-hold: extracted
	$(CM_HOLD_STAGE)
	$(PYTHON) scripts/cm_hold.py offsets build/cm_hold/stage --command "$(CM_HOLD_STAGE)"
	$(CM_HOLD_BENCHES)
	$(PYTHON) scripts/cm_hold.py benches build/cm_hold/gain --command "$(CM_HOLD_BENCHES)"

# each block's shortest bench at the crossings of the ranges, outside CI (results in runs/crossings.md)
CROSSINGS := x_slow_cold,x_fast_hot_low,x_fast_hot_high,x_slow_low_passives,x_fast_high_passives
crossings: all
	signoff sim benches/crossings.toml ota_gain ota_loops comp dacctl tgsweep ramp --corner $(CROSSINGS) -j $(JOBS) \
	  --samples 0 --out build/crossings | tee build/crossings.log

# the sequencer through the kit's OpenROAD flow, outside CI (signoff runs the same bench)
flow:
	PYTHONPATH=. $(PYTHON) benches/flow.py --out build/flow

clean:
	rm -rf build
