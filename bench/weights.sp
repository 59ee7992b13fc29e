* rovingbeam weights (design review R1): each Gilbert cell's complex weight w(n), n = 0..7, in
* place (real hybrid, baluns and rppd terminations, the other cell at code 0, L_load, outstage
* and output balun as loads): the macro's S21 with one cell at code n (positive sign) and the
* other at 0, 57 to 64 GHz; and |Z_load|, the differential impedance at the summed collectors
* (afe ports OUTP/OUTN), 40 to 80 GHz, by a 1 A AC bench current between them with RF off, in
* state m = 4 (codes 5, 5). bench/meas/weights_post.tcl reads weights.txt and zload.txt, prints
* the errors of the weights and writes weights_data.txt for bench/codegen.tcl.
* The controller holds still in AC: its outputs are bench sources (bench/lib/logic_static.inc).
* operating point: straight to gmin stepping, 100 iterations a step (plain Newton ends at NaN
* at 85 C; doc/failures.rst)
.option noopiter itl2=100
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

* RF ports: 50 ohm at RFIN (port 1) and RFOUT (port 2)
Vp1 rfin  0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
* the load-impedance probe: open (ac 0) but for the zload run
Iz outp outn dc 0 ac 0
Xdut rfin rfout ben rfen si sq ci0 ci1 ci2 cq0 cq1 cq2 outp outn iref vdda vddl 0 afe

.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f weights.txt zload.txt
op
* loop vectors live in the const plot, which every later analysis still sees
setplot const
let vlv = op1.v(vl_ref)
* cell I at code n with cell Q at 0, then cell Q at n (n = 1..7) with cell I at 0
alter vsi dc = $&vlv
alter vsq dc = $&vlv
let cell = 0
while cell < 2
  let n = cell
  while n < 8
    let bi = 0
    let bq = 0
    if cell = 0
      let bi = n
    else
      let bq = n
    end
    let x = (bi % 2) * vlv
    alter vci0 dc = $&x
    let x = (floor(bi / 2) % 2) * vlv
    alter vci1 dc = $&x
    let x = floor(bi / 4) * vlv
    alter vci2 dc = $&x
    let x = (bq % 2) * vlv
    alter vcq0 dc = $&x
    let x = (floor(bq / 2) % 2) * vlv
    alter vcq1 dc = $&x
    let x = floor(bq / 4) * vlv
    alter vcq2 dc = $&x
    sp lin 15 57g 64g
    wrdata weights.txt s_2_1
    let n = n + 1
  end
  let cell = cell + 1
end
* |Z_load| in state m = 4: codes 5 and 5, both signs positive
let x = vlv
alter vci0 dc = $&x
alter vci2 dc = $&x
alter vcq0 dc = $&x
alter vcq2 dc = $&x
alter vci1 dc = 0
alter vcq1 dc = 0
alter vp1 acmag = 0
alter iz acmag = 1
ac lin 41 40g 80g
let zl = v(outp) - v(outn)
wrdata zload.txt zl
.endc
.end
