* rovingbeam bench fragment of the model bench (bench/model.tcl): the AC runs at 61 GHz that
* bench/model_xtor.sp (transistors) and bench/model_va.sp (the Verilog-A model) share. Needs a
* DUT with the afe's ports on the nets below, bench/lib/logic_static.inc, bench/lib/supplies.inc
* and build/bench/states.inc. Writes model_ac.txt, one S21 block a run (wrdata, appended):
*   blocks 1 to 15: the weights run at 61 GHz (as bench/weights.sp): cell I at code n = 0..7
*     with cell Q at 0, then cell Q at n = 1..7 with cell I at 0, both signs positive;
*   blocks 16 to 47: the 32 phase words k = 0..31 as the controller maps them (as bench/sweep.sp).
* operating point: straight to gmin stepping, 100 iterations a step (plain Newton ends at NaN
* at 85 C; doc/failures.rst)
.option noopiter itl2=100
* RF ports: 50 ohm at RFIN (port 1) and RFOUT (port 2)
Vp1 rfin  0 dc 0 ac 1 portnum 1 z0 50
Vp2 rfout 0 dc 0 ac 0 portnum 2 z0 50
.control
set wr_singlescale
set wr_vecnames
set appendwrite
shell rm -f model_ac.txt
op
* loop vectors live in the const plot, which every later analysis still sees
setplot const
let vlv = op1.v(vl_ref)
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
    sp lin 1 61g 61g
    wrdata model_ac.txt s_2_1
    let n = n + 1
  end
  let cell = cell + 1
end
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
  sp lin 1 61g 61g
  wrdata model_ac.txt s_2_1
  let k = k + 1
end
.endc
