# Ludvane build, benches and checks

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ludvane.toml
CORNER ?= typical
CORES ?= 2

RTL_SOURCES := rtl/ludvane_cal.sv rtl/ludvane_ctrl.sv
COSIM_SOURCES := $(RTL_SOURCES) rtl/ludvane_cosim.sv

.PHONY: all rtl rtl-synth flow logic test signoff whole bench-lib slice-sweep records zq-open zq-short apply-midstream branch-one-half branch-apply crossings \
        resistance-mismatch comparator-mismatch comparator-noise apply-skew whole-crossing power-floor plots clean

all: rtl

# calibration logic, compiled for d_cosim
rtl: build/rtl/ludvane_cosim.vvp

build/rtl/ludvane_cosim.vvp: $(COSIM_SOURCES)
	mkdir -p $(@D)
	iverilog -g2012 -Wall -s ludvane_cosim -o $@ $(COSIM_SOURCES)

rtl-synth: $(RTL_SOURCES)
	mkdir -p build/rtl
	TMPDIR=/tmp yosys -q -l build/rtl/synth.log -p "read_slang --top ludvane_ctrl $(RTL_SOURCES); synth -top ludvane_ctrl; select -assert-none t:\$$dlatch t:\$$_DLATCH*"

# the logic's own bench at every corner, against the model fitted to that corner's transistors
logic: rtl
	$(SIGNOFF) sim $(CONFIG) logic --samples 0 -j $(CORES)

# routed flow of the calibration logic, output in build/flow
flow:
	$(PYTHON) bench/flow.py

# Verilog-A model for ngspice
OPENVAF ?= openvaf
MODEL_OSDI := build/model/ludvane_tx.osdi

.PHONY: model model-records model-parameters model-prbs model-sweep

model: $(MODEL_OSDI)

$(MODEL_OSDI): model/ludvane_tx.va model/ludvane_fet.vams
	mkdir -p $(@D)
	$(OPENVAF) model/ludvane_tx.va -o $@

# every simulation of signoff/ludvane.toml and records/records.toml loads the model
signoff whole logic: model
slice-sweep zq-open zq-short apply-midstream resistance-mismatch comparator-mismatch comparator-noise apply-skew: model

# the model's records: parameters of each corner, long eyes at 6 and 0 dB, its halves over every code
model-records: model-parameters model-prbs model-sweep

model-parameters: model core-netlist
	$(PYTHON) tools/record.py model_parameters

model-prbs: model core-netlist
	$(PYTHON) tools/record.py model_prbs_6db
	$(PYTHON) tools/record.py model_prbs_0db

model-sweep: model core-netlist
	$(PYTHON) tools/record.py model_sweep

# unit tests of the measurements, fixtures and logic
test: rtl
	$(PYTHON) -m pytest -q tests

# every check, every corner
signoff: rtl
	$(SIGNOFF) run $(CONFIG)

# the whole circuit at one corner
whole: rtl
	$(SIGNOFF) sim $(CONFIG) whole --corner $(CORNER) --samples 0

# generated bench fixtures
bench-lib:
	$(PYTHON) tools/gen_line.py
	$(PYTHON) tools/gen_stimulus.py

# recorded runs, outside CI
records: slice-sweep zq-open zq-short apply-midstream crossings whole-crossing apply-skew resistance-mismatch \
         comparator-mismatch comparator-noise model-records branch-one-half branch-apply power-floor

slice-sweep:
	$(PYTHON) tools/record.py slice_sweep

zq-open: rtl core-netlist
	$(PYTHON) tools/record.py whole_zq_open

zq-short: rtl core-netlist
	$(PYTHON) tools/record.py whole_zq_short

apply-midstream: rtl core-netlist
	$(PYTHON) tools/record.py whole_apply_midstream

# the corner crossings, once before the corners count as closed
crossings: rtl core-netlist
	for bench in slice_sweep comparator comparator_timing resistance levels drive; do $(PYTHON) tools/record.py crossing_$$bench || exit 1; done

whole-crossing: rtl core-netlist
	$(PYTHON) tools/record.py whole_crossing

# 200 fixed-seed mismatch samples, several hours of CPU
resistance-mismatch: core-netlist
	$(PYTHON) tools/record.py resistance_mismatch -j $(CORES)

comparator-mismatch:
	$(PYTHON) tools/record.py comparator_mismatch -j $(CORES)

# the comparator's input-referred noise, an estimate from .noise
comparator-noise:
	$(PYTHON) tools/record.py comparator_noise

apply-skew:
	$(PYTHON) tools/record.py apply_skew

# bit 3 or bit 5 in one half alone: the taper branch must serve the other half's legs too
branch-one-half: core-netlist
	$(PYTHON) tools/record.py branch_one_half

# an apply edge that needs the taper branch, with the data low
branch-apply:
	$(PYTHON) tools/record.py branch_apply

# the power bench with ideal leg-gate drivers, the least spread that the slices' gates allow
power-floor:
	$(PYTHON) tools/record.py power_floor

# datasheet plots from the last slice sweep and whole run; needs matplotlib
plots:
	$(PYTHON) tools/plot_datasheet.py

clean:
	rm -rf build

# drawn output core: GDS, merged extraction, its own sign-off and its picture
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
CORE := build/layout

.PHONY: core core-layout core-netlist core-signoff core-wiring core-png

core: core-netlist

core-layout: $(CORE)/ludvane_core.gds

core-netlist: $(CORE)/ludvane_core.spice

# The benches that hold ludvane_core simulate its merged extraction.
signoff whole: core-netlist

$(CORE)/ludvane_core.gds: layout/ludvane_core.tcl layout/extblock.py
	mkdir -p $(CORE)
	rm -f $(CORE)/ludvane_core_magic.gds $@
	cd $(CORE) && $(MAGIC) ../../layout/ludvane_core.tcl </dev/null >ludvane_core.log 2>&1; \
		grep "^ludvane_core:" ludvane_core.log; grep -q "^ludvane_core: wrote" ludvane_core.log || { tail -5 ludvane_core.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py $(CORE)/ludvane_core_magic.gds $@

$(CORE)/ludvane_core_flat.spice: $(CORE)/ludvane_core.gds layout/extract.tcl
	rm -f $@
	cd $(CORE) && $(MAGIC) ../../layout/extract.tcl </dev/null >extract.log 2>&1; \
		grep "^ludvane_core:" extract.log; grep -q "^ludvane_core: wrote" extract.log || { tail -5 extract.log; exit 1; }

$(CORE)/ludvane_core.spice: $(CORE)/ludvane_core_flat.spice layout/merge_fingers.py spice/ludvane_core.spice
	$(PYTHON) layout/merge_fingers.py $(CORE)/ludvane_core_flat.spice spice/ludvane_core.spice $@

core-signoff: core-netlist
	$(SIGNOFF) run signoff/core.toml

# the drawn core's current paths extracted with resistance, at one corner
core-wiring: core-netlist
	$(SIGNOFF) sim signoff/core.toml core_wiring --corner $(CORNER)

core-png: core-layout
	klayout -zz -r layout/picture.py -rd gds=$(CORE)/ludvane_core.gds -rd png=doc/core_layout.png
