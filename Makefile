# weymark-pll build, tests and sign-off
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build
CONFIG := signoff/weymark.toml

.PHONY: all deps test test-python test-rtl lint-rtl lock plots signoff sim-ring clean

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib pytest

test: test-python test-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl: $(BUILD)/tb/mash111_tb.vvp
	$(VVP) -n $<

$(BUILD)/tb/mash111_tb.vvp: rtl/mash111.sv tb/mash111_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -Wall -o $@ $^

lint-rtl:
	verilator --lint-only -Wall rtl/mash111.sv rtl/modulus.sv --top-module modulus

# Typical-corner lock on transistors, with its plots
lock:
	signoff sim $(CONFIG) ring --corner tt
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plots.py $(BUILD)/signoff/weymark.sim.ring/spec/ring/tt $(BUILD)/signoff/weymark.sim.loop/spec/loop/tt

sim-ring:
	signoff sim $(CONFIG) ring --corner tt

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)
