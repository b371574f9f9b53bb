# weymark-pll build, tests and sign-off
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build
CONFIG := signoff/weymark.toml

.PHONY: all deps cosim test test-python test-rtl lint-rtl lock plots signoff sim-ring clean

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib pytest

test: deps test-python test-rtl lint-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl: $(BUILD)/tb/mash111_tb.vvp $(BUILD)/tb/modulus_tb.vvp
	$(VVP) -n $(BUILD)/tb/mash111_tb.vvp
	$(VVP) -n $(BUILD)/tb/modulus_tb.vvp

$(BUILD)/tb/mash111_tb.vvp: rtl/mash111.sv tb/mash111_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s mash111_tb $^

$(BUILD)/tb/modulus_tb.vvp: rtl/mash111.sv rtl/modulus.sv tb/modulus_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s modulus_tb $^

# Modulator image for d_cosim in the loop deck
cosim: $(BUILD)/cosim/mash_cosim.vvp

$(BUILD)/cosim/mash_cosim.vvp: benches/cosim/mash_cosim.sv rtl/mash111.sv rtl/modulus.sv
	sh benches/cosim/build.sh

lint-rtl:
	verilator --lint-only -Wall rtl/mash111.sv rtl/modulus.sv --top-module modulus

# Typical-corner lock on transistors, with its plots
lock: deps cosim
	signoff sim $(CONFIG) ring --corner tt
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plots.py $(BUILD)/signoff/weymark.sim.ring/spec/ring/tt $(BUILD)/signoff/weymark.sim.loop/spec/loop/tt "signoff sim at tt"

sim-ring:
	signoff sim $(CONFIG) ring --corner tt

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
