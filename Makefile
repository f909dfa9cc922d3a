PYTHON ?= python3
PYTHON_EXE ?= python3
IVERILOG ?= iverilog
KLAYOUT ?= klayout
BUILD := build
CONFIG := signoff/amebrx.toml

.PHONY: all rtl stimulus test burst signoff clean layout layout-png

all: rtl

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

burst: rtl
	signoff sim $(CONFIG) burst --corner tt

signoff: rtl
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
