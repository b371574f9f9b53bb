# weymark-pll build, tests and sign-off
PYTHON ?= python3
IVERILOG ?= iverilog
VVP ?= vvp
BUILD := build
CONFIG := signoff/weymark.toml

.PHONY: all deps cosim test test-python test-rtl lint-rtl synth-rtl lock plots signoff sim-ring clean

all: test

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy matplotlib pytest

test: deps test-python test-rtl lint-rtl synth-rtl

test-python:
	$(PYTHON) -m pytest -q tests

test-rtl: $(BUILD)/tb/mash111_tb.vvp $(BUILD)/tb/modulus_tb.vvp $(BUILD)/tb/ctrl_reset_tb.vvp $(BUILD)/tb/ctrl_seq_tb.vvp $(BUILD)/tb/monitor_tb.vvp
	$(VVP) -n $(BUILD)/tb/mash111_tb.vvp
	$(VVP) -n $(BUILD)/tb/modulus_tb.vvp
	$(VVP) -n $(BUILD)/tb/ctrl_reset_tb.vvp > $(BUILD)/tb/ctrl_reset_tb.log; status=$$?; cat $(BUILD)/tb/ctrl_reset_tb.log; exit $$status
	grep -qx 'unknown_outputs = 0' $(BUILD)/tb/ctrl_reset_tb.log
	$(VVP) -n $(BUILD)/tb/ctrl_seq_tb.vvp > $(BUILD)/tb/ctrl_seq_tb.log; status=$$?; cat $(BUILD)/tb/ctrl_seq_tb.log; exit $$status
	! grep -q ERROR $(BUILD)/tb/ctrl_seq_tb.log
	$(VVP) -n $(BUILD)/tb/monitor_tb.vvp > $(BUILD)/tb/monitor_tb.log; status=$$?; cat $(BUILD)/tb/monitor_tb.log; exit $$status
	grep -qx 'check_failures = 0' $(BUILD)/tb/monitor_tb.log

$(BUILD)/tb/ctrl_reset_tb.vvp: $(wildcard rtl/*.sv) tb/ctrl_reset_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s ctrl_reset_tb $^

$(BUILD)/tb/ctrl_seq_tb.vvp: $(wildcard rtl/*.sv) tb/ctrl_seq_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s ctrl_seq_tb $^

$(BUILD)/tb/monitor_tb.vvp: model/analog_params.sv model/pll_monitor.sv tb/monitor_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s monitor_tb $^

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
	verilator --lint-only -Wall $(wildcard rtl/*.sv) --top-module weymark_ctrl

# Any latch or error fails the target.
synth-rtl:
	mkdir -p $(BUILD)/synth
	TMPDIR=/tmp yosys -q -l $(BUILD)/synth/weymark_ctrl.log -p "read_slang $(wildcard rtl/*.sv) --top weymark_ctrl; synth -top weymark_ctrl -latches error; stat"
	! grep -E 'ERROR|Latch inferred|\$$dlatch|\$$_DLATCH' $(BUILD)/synth/weymark_ctrl.log

# Typical-corner lock on transistors, with its plots
lock: deps
	signoff sim $(CONFIG) ring --corner tt
	signoff sim $(CONFIG) loop --corner tt
	$(PYTHON) benches/plots.py $(BUILD)/signoff/weymark.sim.ring/spec/ring/tt $(BUILD)/signoff/weymark.sim.loop/spec/loop/tt "signoff sim at tt"

sim-ring:
	signoff sim $(CONFIG) ring --corner tt

signoff:
	signoff run $(CONFIG)

clean:
	rm -rf $(BUILD)

# Cold start of the model at N = 22, traced per reference cycle, for the datasheet
.PHONY: cold-start-plot
cold-start-plot: $(BUILD)/tb/cold_trace_tb.vvp
	$(VVP) -n $< +params=tests/cases/logic/typical.params +n_int=22 +frac=0 +trace=$(BUILD)/tb/cold_start.csv
	mkdir -p plots
	PYTHONPATH=benches $(PYTHON) -c 'import sys, plots; plots.cold_start_plot(*sys.argv[1:])' \
		$(BUILD)/tb/cold_start.csv tests/cases/logic/typical.params plots/cold_start.png "N = 22, F = 0"

$(BUILD)/tb/cold_trace_tb.vvp: $(sort $(wildcard model/*.sv)) $(wildcard rtl/*.sv) tb/cold_trace_tb.sv
	mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -o $@ -s cold_trace_tb $^

# The pump's net charge per reference cycle at ff_cold against the integration method and maximum
# step (the cause of the lock humps at 3 ps, Design failures); about 7 CPU-minutes, outside CI
.PHONY: pump-step
pump-step:
	mkdir -p $(BUILD)/blocks
	cd benches/blocks && ngspice -b pump_step_tb.sp > ../../$(BUILD)/blocks/pump_step_tb.log 2>&1
	grep -c 'net_charge_mean_ac' $(BUILD)/blocks/pump_step_tb.log | grep -qx 5
	grep 'net_charge_mean_ac' $(BUILD)/blocks/pump_step_tb.log

# Supply jitter at tt with the sine on one path at a time (core, shifters, buffer, band lines, the
# blocks on vctrl), for the datasheet; outside CI. One run at a time, because each run takes two
# ngspice processes. signoff reports the row as not measured, since this mode prints a figure for each
# path in place of pj_pp_ps, so the target checks that every path's figure came out at both wire loads.
SUPPLY_PATHS := core shifters buffer bands loop

.PHONY: supply-paths
supply-paths:
	mkdir -p $(BUILD)
	-WEYMARK_SUPPLY_PATHS=1 signoff sim -j 1 $(CONFIG) supply --corner tt --out $(BUILD)/supply-paths
	grep -h '^pj_pp_ps_' $(BUILD)/supply-paths/spec/supply/*/command.log | tee $(BUILD)/supply-paths.txt
	test $$(grep -c . $(BUILD)/supply-paths.txt) -eq $$(( 2 * $(words $(SUPPLY_PATHS)) ))
	for path in $(SUPPLY_PATHS); do test $$(grep -c "^pj_pp_ps_$$path = " $(BUILD)/supply-paths.txt) -eq 2 || exit 1; done

# Closed-loop check of the supply bench: the loop bench's run without the step, from the logic's lock
# point, with and without a 10 mV, 50 MHz sine in series with the IP's supply. About 2000 CPU-s for
# the pair at tt after the lock point's decks, outside CI. SUPPLY_CORNER=ss_hot or ff_cold for the
# other corners. signoff reports the loop rows as not measured in this mode.
SUPPLY_CORNER ?= tt

.PHONY: supply-closed
supply-closed:
	mkdir -p $(BUILD)
	-WEYMARK_SUPPLY_CLOSED=1 signoff sim -j 1 $(CONFIG) loop --corner $(SUPPLY_CORNER) --out $(BUILD)/supply-closed-$(SUPPLY_CORNER)
	grep -h -E '^(closed_|vctrl_start|max_step_ps|cpu_supply_)' $(BUILD)/supply-closed-$(SUPPLY_CORNER)/spec/loop/*/command.log \
		| tee $(BUILD)/supply-closed-$(SUPPLY_CORNER).txt
	for name in closed_tie_pp_ps closed_vctrl_uv closed_vreg_uv; do \
		test $$(grep -c "^$$name = " $(BUILD)/supply-closed-$(SUPPLY_CORNER).txt) -eq 1 || exit 1; done
