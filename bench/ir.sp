* rovingbeam ir: the IR budget of the core's two current DACs, operating points only
* (architecture revision 3, "Layout and extraction"; design review R20, R21, R35). The macro as
* the sweep builds it, the core as the configuration's extracted netlist; each DAC unit's source
* voltage and current after each operating point, from build/bench/ir_probes.inc (made by
* 'make build' from that netlist by bench/meas/irprobe.tcl: a unit's source is the mean of its
* mirror fingers' source nodes). States: code 7 in both DACs (no state of the code table has it:
* every code line set here, both signs positive), then the 32 states of the code table.
* Figures, by bench/meas/ir_post.tcl from ir.txt, in mV:
*   ir_spread_mv  worst over states and DACs of the spread of the sources of the units that
*                 carry current (budget 1.5 mV)
*   ir_iq_mv      worst over states of |I mean - Q mean| of those sources (budget 1 mV)
*   ir_shared_mv  the shared path's lift at code 7 minus code 1: each DAC's bit-0 unit (the one
*                 that conducts at code 1), its source with code 7 in both DACs minus in the
*                 table state with code 1 in it and 7 in the other (codes 1, 7 and 7, 1: words
*                 7 and 15 of today's table), so that only the current of its own DAC's six
*                 other units changes; the DAC of the larger magnitude, signed (budget 1.5 mV)
*   ir_common_mv  with code 7 in both DACs, the mean unit source minus the bias replica's source
*                 (reported, not budgeted)
* A netlist with no resistance on the source path gives no figure and fails.
.include cells/afe.spice
.include cells/core.spice
.include cells/gilbert.spice
.include cells/dac.spice
.include cells/bias.spice
.include cells/lshift.spice
.include cells/outstage.spice
.include passives/hybrid.spice
.include passives/balun.spice
.include passives/lload.spice
.include bench/lib/iref_src.spice
.include bench/lib/supplies.inc
.include bench/lib/logic_static.inc
.include $ROOT/build/bench/states.inc

* RF ports: 50 ohm terminations, no signal
Rp1 rfin  0 50
Rp2 rfout 0 50
Xdut rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe

.control
shell rm -f ir.txt
let vlv = @vvl[dc]
* code 7 in both DACs
alter vsi dc = $&vlv
alter vsq dc = $&vlv
alter vci0 dc = $&vlv
alter vci1 dc = $&vlv
alter vci2 dc = $&vlv
alter vcq0 dc = $&vlv
alter vcq1 dc = $&vlv
alter vcq2 dc = $&vlv
op
echo "state b7 7 7" >> ir.txt
.include $ROOT/build/bench/ir_probes.inc
* loop vectors live in the const plot, which every later analysis still sees
setplot const
let k = 0
while k < 32
  let x = st_si[k] * vlv
  alter vsi dc = $&x
  let x = st_sq[k] * vlv
  alter vsq dc = $&x
  let x = st_ci0[k] * vlv
  alter vci0 dc = $&x
  let x = st_ci1[k] * vlv
  alter vci1 dc = $&x
  let x = st_ci2[k] * vlv
  alter vci2 dc = $&x
  let x = st_cq0[k] * vlv
  alter vcq0 dc = $&x
  let x = st_cq1[k] * vlv
  alter vcq1 dc = $&x
  let x = st_cq2[k] * vlv
  alter vcq2 dc = $&x
  op
  let ni = st_ci0[k] + 2 * st_ci1[k] + 4 * st_ci2[k]
  let nq = st_cq0[k] + 2 * st_cq1[k] + 4 * st_cq2[k]
  echo "state $&k $&ni $&nq" >> ir.txt
  .include $ROOT/build/bench/ir_probes.inc
  let k = k + 1
end
.endc
.end
