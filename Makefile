PYTHON ?= python3
IVERILOG ?= iverilog
BUILD := build
CONFIG := signoff/amebrx.toml

.PHONY: all rtl stimulus test burst signoff clean

all: rtl

rtl: $(BUILD)/rtl/amebrx_seq_cosim.vvp

$(BUILD)/rtl/amebrx_seq_cosim.vvp: rtl/amebrx_seq.sv benches/amebrx_seq_cosim.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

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
