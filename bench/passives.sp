rovingbeam passives: hybrid, input baluns and output balun, port-driven .ac 57 to 64 GHz
* (a) hybrid alone, 50 ohm on every port (ISO through a kit rppd 50 ohm):
*     quad_err_deg (worst |arg(S_I/S_Q)| - 90), imbalance_db, loss_db, s11_db
* (b) hybrid + two input baluns + 50 ohm rppd terminations + stand-in lower-pair load
*     (C per side to VSS in parallel with 3 kohm); three chains with I/Q loads
*     60/60, 40/80 and 80/40 fF: s11_max_db at RFIN; balun alone: bal_s11_max_db
* (c) output balun, collectors 6 fF per side (Nx=3 cascode), differential 200 ohm port:
*     ob_il_db (transducer loss at 61 GHz), ob_s22_db at RFOUT (worst in band)
* Ports are 50 ohm resistors; a driven port is a 2 V source behind its 50 ohm, so the
* wave into a port is 1 V: S11 = V(port) - 1, S21 = V(out).
* (A 10-port .sp hangs in ngspice 45, so every network here has its own driven .ac port.)
.include passives/hybrid.spice
.include passives/balun.spice

* ---- (a) hybrid ------------------------------------------------------------------
Va  a_s 0 dc 0 ac 2
Ra  a_s a_in 50
Xh  a_in a_iso a_i a_q 0 hybrid
Xra a_iso 0 0 rppd w=4u l=0.5u b=0
Rai a_i 0 50
Raq a_q 0 50

* ---- (b) three chains: RFIN -> hybrid -> two baluns -> terminations + loads ----------
.subckt h1_chain RFIN VB CI=60f CQ=60f
Xh   RFIN iso i q 0 hybrid
Xri  iso 0 0 rppd w=4u l=0.5u b=0
Xbi  i  sip sin ct 0 balun lp=240p ls=480p k=0.8 kc=0.6 q=15 cp=40f
Xbq  q  sqp sqn ct 0 balun lp=240p ls=480p k=0.8 kc=0.6 q=15 cp=40f
* 50 ohm terminations SP-CT and SN-CT (rppd w=4u l=0.5u = 49.9 ohm)
Xt1  sip ct 0 rppd w=4u l=0.5u b=0
Xt2  sin ct 0 rppd w=4u l=0.5u b=0
Xt3  sqp ct 0 rppd w=4u l=0.5u b=0
Xt4  sqn ct 0 rppd w=4u l=0.5u b=0
* centre-tap bypass (the top level's cap_cmim), VB1 fed through 1 kohm
Xcb  ct 0 cap_cmim w=30u l=30u
Rct  ct VB 1k
* stand-in lower-pair bases: C per side and a few kohm to AC ground
C1 sip 0 {CI}
C2 sin 0 {CI}
C3 sqp 0 {CQ}
C4 sqn 0 {CQ}
R1 sip 0 3k
R2 sin 0 3k
R3 sqp 0 3k
R4 sqn 0 3k
.ends h1_chain
Vbias vb1 0 1.5
Vb1 b1s 0 dc 0 ac 2
Rb1 b1s rf1 50
Vb2 b2s 0 dc 0 ac 2
Rb2 b2s rf2 50
Vb3 b3s 0 dc 0 ac 2
Rb3 b3s rf3 50
Xc1 rf1 vb1 h1_chain CI=60f CQ=60f
Xc2 rf2 vb1 h1_chain CI=40f CQ=80f
Xc3 rf3 vb1 h1_chain CI=80f CQ=40f
* one balun alone with 40, 60, 80 fF per side
.subckt h1_bal P VB C=60f
Xb  P sp sn ct 0 balun lp=240p ls=480p k=0.8 kc=0.6 q=15 cp=40f
Xt1 sp ct 0 rppd w=4u l=0.5u b=0
Xt2 sn ct 0 rppd w=4u l=0.5u b=0
Xcb ct 0 cap_cmim w=30u l=30u
Rct ct VB 1k
C1 sp 0 {C}
C2 sn 0 {C}
R1 sp 0 3k
R2 sn 0 3k
.ends h1_bal
Vd1 d1s 0 dc 0 ac 2
Rd1 d1s p7 50
Vd2 d2s 0 dc 0 ac 2
Rd2 d2s p8 50
Vd3 d3s 0 dc 0 ac 2
Rd3 d3s p9 50
Xd1 p7 vb1 h1_bal C=40f
Xd2 p8 vb1 h1_bal C=60f
Xd3 p9 vb1 h1_bal C=80f

* ---- (c) output balun ---------------------------------------------------------------
* gain: collectors driven by +-1 V behind 100 ohm each (200 ohm differential, 100 fF
* per side), RFOUT into 50 ohm: transducer gain GT = 4*|V(o_rf)|^2
Vct o_ct 0 dc {vdd}
Xob o_rf o_p o_n o_ct 0 balun lp=45p ls=200p k=0.8 kc=0.6 q=15 cp=0 cs=65f
* collector stand-in: the outstage cascode collector (Nx=3) is ~6 fF, not 100 fF;
* the balun carries 65 fF per side (cs) of winding/tuning capacitance
Co1 o_p 0 6f
Co2 o_n 0 6f
Vop ops o_ct dc 0 ac 1
Von ons o_ct dc 0 ac 1 180
Rop ops o_p 100
Ron ons o_n 100
Rol o_rf 0 50
* S22: RFOUT driven, collectors see 6 fF and 100 ohm each
Xob2 r_rf r_p r_n o_ct 0 balun lp=45p ls=200p k=0.8 kc=0.6 q=15 cp=0 cs=65f
Cr1 r_p 0 6f
Cr2 r_n 0 6f
Rr1 r_p o_ct 100
Rr2 r_n o_ct 100
Vr  r_s 0 dc 0 ac 2
Rr  r_s r_rf 50

.control
ac lin 29 57g 64g
let si = v(a_i)
let sq = v(a_q)
let qd = 180/pi*(cph(si)-cph(sq)) - 90
let quad_err_deg = vecmax(abs(qd))
let imbalance_db = vecmax(abs(db(si)-db(sq)))
let loss_db = vecmax(-10*log10(mag(si)^2+mag(sq)^2))
let s11_db = vecmax(db(v(a_in)-1))
let m1 = vecmax(db(v(rf1)-1))
let m2 = vecmax(db(v(rf2)-1))
let m3 = vecmax(db(v(rf3)-1))
let s11_max_db = m1
if m2 > s11_max_db
  let s11_max_db = m2
end
if m3 > s11_max_db
  let s11_max_db = m3
end
let b1 = vecmax(db(v(p7)-1))
let b2 = vecmax(db(v(p8)-1))
let b3 = vecmax(db(v(p9)-1))
let bal_s11_max_db = b1
if b2 > bal_s11_max_db
  let bal_s11_max_db = b2
end
if b3 > bal_s11_max_db
  let bal_s11_max_db = b3
end
* index 16 is 61 GHz (57 + 16*0.25)
let gt = 4*mag(v(o_rf))^2
let ob_il_db = -10*log10(gt[16])
let ob_s22_db = vecmax(db(v(r_rf)-1))
print quad_err_deg imbalance_db loss_db s11_db s11_max_db bal_s11_max_db ob_il_db ob_s22_db
.endc
.end
