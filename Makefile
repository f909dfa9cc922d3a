PYTHON ?= python3
PYTHON_EXE ?= python3
IVERILOG ?= iverilog
KLAYOUT ?= klayout
BUILD := build
CONFIG := signoff/amebrx.toml

.PHONY: all rtl layout layout-png stimulus test burst sequencer signoff flow run-length off-level crossings plots clean \
	model-records model-burst model-run-length model-off-level

all: rtl layout

rtl: $(BUILD)/rtl/amebrx_seq_cosim.vvp

$(BUILD)/rtl/amebrx_seq_cosim.vvp: rtl/amebrx_seq.sv benches/amebrx_seq_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

layout: $(BUILD)/layout/amebrx_tia.gds

$(BUILD)/layout/amebrx_tia.gds: layout/amebrx_tia.py
	$(PYTHON_EXE) layout/amebrx_tia.py

layout-png: $(BUILD)/layout/amebrx_tia.gds
	$(KLAYOUT) -zz -r doc/amebrx_tia_png.py -rd gds=$< -rd png=doc/amebrx_tia.png

stimulus:
	$(PYTHON) benches/stimulus.py --write benches

test: rtl
	$(PYTHON) -m pytest -q tests

burst: rtl layout
	signoff sim $(CONFIG) burst --corner tt

sequencer:
	SIGNOFF_DIR=$(BUILD)/sequencer $(PYTHON) benches/sequencer.py bench
	SIGNOFF_DIR=$(BUILD)/sequencer_reset $(PYTHON) benches/sequencer.py reset

signoff: rtl layout
	signoff run $(CONFIG)

# the sequencer through the ORFS flow, into build/flow
flow:
	bash flow/run.sh

# records outside CI
RUN_BITS ?= 8,16,32,48,64,96,128
OFF_UA ?= 0,20,50,100
AMP_UA ?= 4,8,16,30
CROSSING_BENCHES ?= tia_ac tia_noise chain_ac dac_dc trim_search slicer_tran bias_start detector_op reset_buffer loop_step
JOBS ?= 4

run-length: rtl layout
	signoff sim $(CONFIG) run_length --corner tt --samples 0 --at run_bits=$(RUN_BITS) -j $(JOBS)

off-level: rtl layout
	signoff sim $(CONFIG) off_level --corner tt --samples 0 --at off_ua=$(OFF_UA) --at amp_ua=$(AMP_UA) -j $(JOBS)

crossings: rtl layout
	for bench in $(CROSSING_BENCHES); do \
	    signoff sim crossings/amebrx_crossings.toml $$bench -j $(JOBS) || exit 1; \
	done

# records on the real-number model, from the parameter file of
# signoff sim signoff/amebrx.toml model --corner tt --samples 0 --out build/signoff/model_tt
PARAMS ?= build/signoff/model_tt/spec/model/tt
MODEL_SIMULATOR ?= icarus
MODEL_JOBS ?= 3
MODEL_RECORDS = $(PYTHON) benches/model_records.py --params $(PARAMS) --simulator $(MODEL_SIMULATOR) --jobs $(MODEL_JOBS)

model-records: model-burst model-run-length model-off-level

model-burst:
	$(MODEL_RECORDS) burst

model-run-length:
	$(MODEL_RECORDS) run-length

model-off-level:
	$(MODEL_RECORDS) off-level

# datasheet plots from a signoff output folder, e.g. RUN=build/signoff/amebrx COMMIT=f395315
RUN ?=
COMMIT ?=

plots:
	@test -n "$(RUN)" || { echo "make plots needs RUN=<a signoff output folder>" >&2; exit 1; }
	$(PYTHON) doc/plots.py $(RUN) --config $(CONFIG) --commit "$(COMMIT)" --out doc

clean:
	rm -rf $(BUILD)
