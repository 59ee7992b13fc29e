# rovingbeam: 5-bit active phase shifter, 57 to 64 GHz, IHP SG13G2.
#   make            simulate the macro at typical (sweep) and plot the 32 states' phase and gain
#   make test       what CI runs: the measurement tests, then signoff run on each configuration
#                   (after make build and make layout)
#   make build      the generated files the benches read (controller netlist, states, HBT and IR probes,
#                   the core's one-file schematic)
#   make weights    the weights bench at typ, the weights file and the code table from it
#   make rates [RUN=DIR]  each transient bench's rate past its operating point (time points and
#                   CPU a simulated ns) and its whole run's CPU, from 2 and 4 ns slices of the
#                   decks in a signoff run folder (default build/signoff/rovingbeam)
#   make layout     the core's layout (layout/core.tcl in Magic): build/layout/core.gds
#   make layout-png the pictures of the drawn core, doc/core_layout.png and, at its centre with
#                   the contacts and vias, doc/core_layout_detail.png (KLayout)
#   make wake-held  the held wake (20 ns of power-down, then release) at typ, outside CI
#   make ir [IR_CONFIG=FILE]  the IR design bench of the core's DACs at typ and slow, on the
#                   core netlist of the configuration's `extracted` key, outside CI
#   make logic      the controller's self-checking bench and reset test (Icarus, RTL and gates)
#   make flow       the controller through the kit's stock OpenROAD flow, timed at slow and fast
#   make frames     a train of chirp frames through the Verilog-A model at typ, doc/frames.png
#   make model-params  the model bench at typ, slow, fast (one at a time), model/params/CORNER.inc
#   make rc-check   the reduced resistive core against the full extraction at typ, doc/rc_check.rst
#   make kick       the kick bench at typ and fast (one after the other), outside CI: the ring-down's
#                   decay per cycle at each resonance of the common-mode nodes (bench/kick.sp)
#   make datasheet-plots [RUN=DIR] [CAPTION=TEXT]  the datasheet's plots (doc/ds_*.png) and its
#                   electrical table (doc/ds_table.rst) from a signoff run folder, outside CI
SHELL := /bin/bash
# the netlists the macro's benches simulate: the core as its reduced resistive extraction
# (build/extracted/core_red.spice, layout/reduce.tcl), whose device and net names the HBT probes
# must use; every other block as its schematic
CELLS := cells/top.spice cells/afe.spice build/extracted/core_red.spice \
         cells/bias.spice cells/lshift.spice cells/outstage.spice passives/hybrid.spice \
         passives/balun.spice passives/lload.spice
SIM = signoff sim signoff/rovingbeam.toml

.PHONY: all build test meas-test signoff weights plot rates layout layout-png wake-held crossings clean logic flow frames model-params datasheet-plots ir build/bench/ir_probes.inc rc-check kick
all: build
	$(SIM) sweep --corner typ | tee build/sweep_typ.log
	tclsh doc/plot_states.tcl build/signoff/rovingbeam.sim.sweep/spec/sweep/typ/sweep.txt doc/phase_gain.png

build: build/ctrl/ctrl.spice build/ctrl/ctrl_cosim.vvp build/bench/states.inc build/bench/hbt_top.inc \
       build/bench/hbt_afe.inc build/core/core.spice build/extracted/core_red.spice \
       build/model/rovingbeam.osdi build/model/afe_model.spice build/bench/ir_probes.inc

# The Verilog-A model (OpenVAF) and the macro's analog part around it (its passives from afe)
build/model/rovingbeam.osdi: model/rovingbeam.va
	@mkdir -p build/model
	openvaf model/rovingbeam.va -o $@

build/model/afe_model.spice: cells/afe.spice model/afe_model.tcl
	@mkdir -p build/model
	tclsh model/afe_model.tcl cells/afe.spice $@

# The core's schematic as one file (core, gilbert, dac and their units), for the configurations:
# a drawn block's schematic must hold every subcircuit that it uses.
build/core/core.spice: cells/core.spice cells/gilbert.spice cells/dac.spice
	@mkdir -p build/core
	{ echo "* GENERATED FILE: made by 'make build' (Makefile) from cells/core.spice, cells/gilbert.spice"; \
	  echo "* and cells/dac.spice, concatenated; do not edit."; cat $^; } > $@

# The drawn core as signoff extracts it with resistance (Magic, `parasitics = "rc"`, through
# signoff/core_rc.toml, whose core has no `extracted`; about 10 s), and the reduced netlist that
# both configurations sign off and every bench simulates (layout/reduce.tcl: fingers merged, every
# capacitor, the resistance of the VSS return and of the quads' emitter nodes; make rc-check
# validates it against the full netlist).
build/extracted/core.spice: build/layout/core.gds build/core/core.spice signoff/core_rc.toml
	signoff extract signoff/core_rc.toml core > build/extract.log 2>&1 || { cat build/extract.log; exit 1; }
	@test -s $@

build/extracted/core_red.spice: build/extracted/core.spice layout/reduce.tcl
	tclsh layout/reduce.tcl $< $@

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

# The ir bench's probes of the DAC units, from the core netlist that IR_CONFIG's core cell names
# as `extracted` (bench/meas/irprobe.tcl); made on every call (phony), since that key may name
# any netlist
IR_CONFIG ?= signoff/rovingbeam.toml
build/bench/ir_probes.inc: $(CELLS)
	tclsh bench/meas/irprobe.tcl $(IR_CONFIG) bench/ir.sp $@ cells/afe.spice cells/bias.spice

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/core.gds

build/layout/core.gds: layout/core.tcl
	@mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/core.tcl > magic.log 2>&1
	@grep -i "error" build/layout/magic.log && exit 1 || true

layout-png: build/layout/core.gds layout/core_png.py
	klayout -zz -r layout/core_png.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png
	klayout -zz -r layout/core_png.py -rd gds=build/layout/core.gds -rd png=doc/core_layout_detail.png \
	  -rd box=82,-3,120,52 -rd width=800 -rd aspect=1.4 -rd cuts=1

meas-test:
	tclsh bench/meas/tests/all.tcl

# every configuration runs, and the target fails if any of them failed; signoff/pending is printed
# last. The drawn core's configuration (DRC, LVS, extraction, its RMS phase row, the layout
# fault; about 16 minutes on two cores) runs beside the macro's, whose three func runs of 34 to
# 37 minutes each set CI's wall time; its report is printed when both have ended.
test: meas-test build layout
	@mkdir -p build; rc=0; \
	signoff run signoff/core.toml -j 2 > build/test_core.log 2>&1 & core=$$!; \
	echo "== signoff run signoff/rovingbeam.toml"; signoff run signoff/rovingbeam.toml || rc=1; \
	wait $$core || rc=1; \
	echo "== signoff run signoff/core.toml -j 2 (run beside signoff/rovingbeam.toml)"; cat build/test_core.log; \
	echo "== signoff/pending: what is not met or not built yet"; cat signoff/pending; \
	exit $$rc

weights: build
	$(SIM) weights --corner typ | tee build/weights_typ.log
	cp build/signoff/rovingbeam.sim.weights/spec/weights/typ/weights_data.txt bench/weights/typ.txt
	tclsh bench/codegen.tcl rtl/code_table.svh bench/weights/typ.txt

rates: build
	{ echo "# GENERATED FILE: written by 'make rates' (bench/rates.tcl), do not edit. Rates of the transient"; \
	  echo "# benches: each deck as the signoff run folder $(RUN) holds it, cut to its"; \
	  echo "# first 2 and 4 ns, one ngspice thread each, run while other runs may share the cores."; \
	  tclsh bench/rates.tcl -run $(RUN) wake func p1db powerdown; } > doc/rates.txt

wake-held: build
	$(SIM) wake_held --corner typ | tee build/wake_held_typ.log

# The IR design bench of the core's DACs (bench/ir.sp, bench/meas/ir_post.tcl) at typ and slow,
# outside CI. IR_CONFIG=FILE runs it on that configuration's core netlist (a netlist with no
# resistance on the DAC sources, such as a capacitance-only extraction, gives no figure and fails)
ir: build
	set -o pipefail; for c in typ slow; do \
	  signoff sim $(IR_CONFIG) ir --corner $$c | tee build/ir_$$c.log || exit 1; \
	done

clean:
	rm -rf build

# The kick design bench (bench/kick.sp, bench/meas/kick_post.tcl) at typ and fast, outside CI
# (architecture revision 3, "RF leads and stability"): the output cascode base, the output tail
# and the summing node kicked in turn, in states 0 and 8; six transients of 1 ns a corner
kick: build
	set -o pipefail; for c in typ fast; do \
	  $(SIM) kick --corner $$c | tee build/kick_$$c.log || exit 1; \
	done

# The crossings of the specification's ranges, outside CI (bench/crossings.tcl): each block's
# shortest bench at each case, and the cold wake with the gate-level controller at ss, 85 C
# (bench/wake_gates.sp, about 35 minutes), two runs at a time; writes doc/crossings.rst
crossings: build
	tclsh bench/crossings.tcl

# The controller's benches, as signoff runs them (signoff/rovingbeam.toml, benches logic and
# flow): bench/logic/run.tcl (Icarus on the RTL and on the gate netlist; writes build/logic/)
# and flow/run.tcl (OpenROAD-flow-scripts from scratch into build/flow/, then OpenSTA at the
# slow and fast corners)
# through signoff, whose command bench gives the mixed ngspice run its corner's header and netlist
logic: build
	set -o pipefail; $(SIM) logic --corner typ | tee build/logic_typ.log

flow:
	tclsh flow/run.tcl
# A train of three chirp frames through the model at typ (bench/frames.sp, about 7 minutes on one
# thread: the controller's standard-cell buffers at transistor level on a 61 GHz time step)
frames: build
	$(SIM) frames --corner typ --out build/frames | tee build/frames_typ.log
	tclsh doc/plot_frames.tcl build/frames/spec/frames/typ/frames.txt doc/frames.png \
	  "rovingbeam frames: Verilog-A model at typ (model/params/typ.inc), controller RTL, make frames (bench/frames.sp)"

# The model's parameters at each corner, from the model bench's fit (bench/model.tcl)
model-params: build
	for c in typ slow fast; do \
	  $(SIM) model --corner $$c --out build/model_$$c | tee build/model_$$c.log || exit 1; \
	  cp build/model_$$c/spec/model/$$c/model_params.inc model/params/$$c.inc || exit 1; \
	done

# The datasheet's plots and electrical table (doc/datasheet.tcl) from one signoff run folder: RUN
# holds spec/sweep, wake and p1db at typ, slow and fast (p1db at typ) and spec/values.csv, as
# signoff run leaves build/signoff/rovingbeam; the controller's timing is its own Icarus run.
# Each step fails on a missing or garbled input. Not part of make test.
RUN ?= build/signoff/rovingbeam
DS = tclsh doc/datasheet.tcl
datasheet-plots:
	$(DS) states $(RUN) doc/ds_states.png
	$(DS) rms $(RUN) doc/ds_rms.png
	$(DS) match $(RUN) doc/ds_match.png
	$(DS) wake $(RUN) doc/ds_wake.png
	$(DS) p1db $(RUN) doc/ds_p1db.png
	$(DS) ctrl doc/ds_ctrl.png
	$(DS) table $(RUN) doc/ds_table.rst $(if $(CAPTION),-caption "$(CAPTION)")

# The reduced resistive netlist validated against signoff's full resistive extraction, outside CI
# (architecture revision 3, "Layout and extraction"; run it again whenever the layout changes):
# the sweep at typ on the full extraction (signoff/core_rc.toml, about 13 CPU-minutes, in the
# background) against the reduced netlist (signoff/core.toml) and, for reference, the
# capacitance-only extraction with its fingers merged (signoff/core_cap.toml), those two five
# times each, one after the other in turn (CPU varies by tens of per cent from run to run on this
# shared machine); bench/meas/rc_check.tcl writes doc/rc_check.rst and fails when
# a state differs by over 0.1 dB or 0.5 deg at 61 GHz. A run's own verdict on core_rms_phase does
# not stop it: the record reads every run's sweep.txt and post.log and fails on a missing one.
RC := build/rc_check
comma := ,
RCSIM = /usr/bin/time -f "%U %S" -o $(RC)/$(1).time signoff sim $(2) sweep --corner typ --samples 0 --out $(RC)/$(1) > $(RC)/$(1).log 2>&1
rc-check: build
	rm -rf $(RC); mkdir -p $(RC)/cap
	signoff extract signoff/core_cap.toml -D cap= core --to $(RC)/cap > $(RC)/extract_cap.log 2>&1 || { cat $(RC)/extract_cap.log; exit 1; }
	tclsh layout/reduce.tcl $(RC)/cap/core.spice $(RC)/core_cap.spice
	{ $(call RCSIM,full,signoff/core_rc.toml); } & full=$$!; \
	for i in 1 2 3 4 5; do \
	  if [ $$((i % 2)) = 1 ]; then { $(call RCSIM,red$$i,signoff/core.toml); }; { $(call RCSIM,cap$$i,signoff/core_cap.toml); }; \
	  else { $(call RCSIM,cap$$i,signoff/core_cap.toml); }; { $(call RCSIM,red$$i,signoff/core.toml); }; fi; \
	done; wait $$full; true
	tclsh bench/meas/rc_check.tcl report doc/rc_check.rst \
	  full=$(RC)/full/spec/sweep/typ full_time=$(RC)/full.time full_net=$(RC)/full/netlists/core.spice \
	  red=$(RC)/red1/spec/sweep/typ red_time=$(subst $(eval) ,$(comma),$(foreach i,1 2 3 4 5,$(RC)/red$(i).time)) \
	  red_net=build/extracted/core_red.spice \
	  cap=$(RC)/cap1/spec/sweep/typ cap_time=$(subst $(eval) ,$(comma),$(foreach i,1 2 3 4 5,$(RC)/cap$(i).time)) \
	  cap_net=$(RC)/core_cap.spice gds=build/layout/core.gds commit=$$(git describe --always --dirty)
