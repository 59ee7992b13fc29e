# rovingbeam: 5-bit active phase shifter, 57 to 64 GHz, IHP SG13G2.
#   make            simulate the macro at typical (sweep) and plot the 32 states' phase and gain
#   make test       what CI runs: the measurement tests, then signoff run on each configuration
#   make build      the generated files the benches read (controller netlist, states, HBT probe)
#   make weights    the weights bench at typ, the weights file and the code table from it
#   make rates      each transient bench's rate on a 2 ns slice (time points, CPU)
#   make wake-held  the held wake (20 ns of power-down, then release) at typ, outside CI
SHELL := /bin/bash
CONFIGS := signoff/rovingbeam.toml signoff/core.toml
CELLS := cells/top.spice cells/afe.spice cells/core.spice cells/gilbert.spice cells/dac.spice \
         cells/bias.spice cells/lshift.spice cells/outstage.spice passives/hybrid.spice \
         passives/balun.spice passives/lload.spice
SIM = signoff sim signoff/rovingbeam.toml

.PHONY: all build test meas-test signoff weights plot rates wake-held clean
all: build
	$(SIM) sweep --corner typ | tee build/sweep_typ.log
	tclsh doc/plot_states.tcl build/signoff/rovingbeam.sim.sweep/spec/sweep/typ/sweep.txt doc/phase_gain.png

build: build/ctrl/ctrl.spice build/ctrl/ctrl_cosim.vvp build/bench/states.inc build/bench/hbt_top.inc \
       build/bench/hbt_afe.inc

build/ctrl/ctrl.v: rtl/ctrl.sv rtl/code_table.svh rtl/ctrl_spice.tcl
	@mkdir -p build/ctrl
	yosys -q -l build/ctrl_synth.log -c rtl/ctrl_spice.tcl

build/ctrl/ctrl.spice: build/ctrl/ctrl.v rtl/v2spice.tcl
	tclsh rtl/v2spice.tcl $< $@

build/ctrl/ctrl_cosim.vvp: rtl/ctrl.sv rtl/ctrl_cosim.sv rtl/code_table.svh
	@mkdir -p build/ctrl
	iverilog -g2012 -I rtl -s ctrl_cosim -o $@ rtl/ctrl_cosim.sv rtl/ctrl.sv

build/bench/states.inc: rtl/code_table.svh bench/meas/states.tcl bench/meas/rf.tcl
	tclsh bench/meas/states.tcl $< $@

build/bench/hbt_top.inc: $(CELLS) build/ctrl/ctrl.spice bench/meas/hbtprobe.tcl
	tclsh bench/meas/hbtprobe.tcl top xdut $@ $(CELLS) build/ctrl/ctrl.spice

build/bench/hbt_afe.inc: $(CELLS) bench/meas/hbtprobe.tcl
	tclsh bench/meas/hbtprobe.tcl afe xdut $@ $(CELLS)

meas-test:
	tclsh bench/meas/tests/all.tcl

test: meas-test build
	@for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c || exit 1; done

weights: build
	$(SIM) weights --corner typ | tee build/weights_typ.log
	cp build/signoff/rovingbeam.sim.weights/spec/weights/typ/weights_data.txt bench/weights/typ.txt
	tclsh bench/codegen.tcl rtl/code_table.svh bench/weights/typ.txt

rates: build
	{ echo "# Rates of the transient benches (make rates, bench/rates.tcl): the first 2 ns of each"; \
	  echo "# deck as signoff last wrote it, on one ngspice thread, run while other runs shared the cores."; \
	  tclsh bench/rates.tcl wake func powerdown; } > doc/rates.txt

wake-held: build
	$(SIM) wake_held --corner typ | tee build/wake_held_typ.log

clean:
	rm -rf build
