// rovingbeam_core: behavioural model of the active part of the rovingbeam macro (level shifters,
// bias, the two Gilbert cells on their DACs, the output stage), for 61 GHz (f0) and its
// power-down/wake timing. The lumped passives (Lange hybrid, input baluns with their rppd
// terminations, output balun, decoupling) stay SPICE around it: model/afe_model.spice is the
// macro's analog part with this module in place of its transistors.
// Continuous time only (OpenVAF): ddt and algebra; no cross, timer, transition, absdelay.
//
// Equations (doc/model.rst):
//   logic level   l(V)   = (1 + tanh((V - VDDL/2)/vlog))/2          each control input
//   bias state    tau dx/dt = l(BEN) - x                            (BEN high: lines settle)
//                 tau_off dx/dt = -x                                (BEN low: lines switched off)
//   code weight   r_c(b0,b1,b2) = sum_n r_c(n) prod_i (b_i or 1 - b_i)   (multilinear in the bits)
//   cell weight   W_I = x s_I g r_I,   W_Q = x s_Q g iq r_Q,   s = 2 l(S) - 1 (sign bit)
//                 iq = 10^(iq_db/20) e^(j iq_deg)
//   core output   vcore = Re W_I vI + Im W_I dvI/dt/w0 + Re W_Q vQ + Im W_Q dvQ/dt/w0
//                 (a complex gain a + jb at w0 is a v + b dv/dt / w0)
//   output stage  i_od  = l(RFEN) (itail/2) tanh(gmo vcore / (itail/2))
//                 (a differential pair: its differential collector current is bounded by
//                 its tail current), into rsh a side from each collector to VDDA, cout a side
//   VB1 line      the balun centre taps: vb1 x behind rb1
//   supply        I(VDDA) = idda x
`include "constants.vams"
`include "disciplines.vams"

module rovingbeam_core(INIP, ININ, INQP, INQN, OUTP, OUTN, OCP, OCN, VB1,
                       BEN, RFEN, SI, SQ, CI0, CI1, CI2, CQ0, CQ1, CQ2, VDDA, VDDL, VSS);
    inout INIP, ININ, INQP, INQN, OUTP, OUTN, OCP, OCN, VB1;
    input BEN, RFEN, SI, SQ, CI0, CI1, CI2, CQ0, CQ1, CQ2;
    inout VDDA, VDDL, VSS;
    electrical INIP, ININ, INQP, INQN, OUTP, OUTN, OCP, OCN, VB1;
    electrical BEN, RFEN, SI, SQ, CI0, CI1, CI2, CQ0, CQ1, CQ2, VDDA, VDDL, VSS;
    electrical xb;      // internal: the bias state x (volts read as a fraction, 0 to 1)

    // ---- the frequency at which the complex weights hold
    parameter real f0 = 61e9 from (0:inf);
    // ---- full-scale weight of the I cell at code 7 (V/V, balun secondary to summed collectors)
    parameter real g_re = 1.0;
    parameter real g_im = 0.0;
    // ---- the Q cell against the I cell at code 7: gain ratio (dB) and phase (deg)
    parameter real iq_db = 0.0;
    parameter real iq_deg = 0.0;
    // ---- per-code weights of each cell, relative to its code 7 (r(7) = 1)
    parameter real ri0_re = 0.0;       parameter real ri0_im = 0.0;
    parameter real ri1_re = 1.0/7;     parameter real ri1_im = 0.0;
    parameter real ri2_re = 2.0/7;     parameter real ri2_im = 0.0;
    parameter real ri3_re = 3.0/7;     parameter real ri3_im = 0.0;
    parameter real ri4_re = 4.0/7;     parameter real ri4_im = 0.0;
    parameter real ri5_re = 5.0/7;     parameter real ri5_im = 0.0;
    parameter real ri6_re = 6.0/7;     parameter real ri6_im = 0.0;
    parameter real rq0_re = 0.0;       parameter real rq0_im = 0.0;
    parameter real rq1_re = 1.0/7;     parameter real rq1_im = 0.0;
    parameter real rq2_re = 2.0/7;     parameter real rq2_im = 0.0;
    parameter real rq3_re = 3.0/7;     parameter real rq3_im = 0.0;
    parameter real rq4_re = 4.0/7;     parameter real rq4_im = 0.0;
    parameter real rq5_re = 5.0/7;     parameter real rq5_im = 0.0;
    parameter real rq6_re = 6.0/7;     parameter real rq6_im = 0.0;
    // ---- bias settling: from 0 V at wake (tau), switched off at power-down (tau_off)
    parameter real tau = 2e-9 from (0:inf);
    parameter real tau_off = 0.3e-9 from (0:inf);
    // ---- output stage: tail current, differential transconductance, collector shunts
    parameter real itail = 7.2e-3 from (0:inf);
    parameter real gmo = 22.5e-3 from (0:inf);
    parameter real rsh = 147 from (0:inf);
    parameter real cout = 6e-15 from [0:inf);
    // ---- core input capacitance (each balun secondary, differential) and core output source
    parameter real cin = 0 from [0:inf);
    parameter real rcore = 50 from (0:inf);
    // ---- VB1 line (balun centre taps), supply current, logic threshold width
    parameter real vb1 = 1.5;
    parameter real rb1 = 200 from (0:inf);
    parameter real idda = 15.5e-3 from [0:inf);
    parameter real vlog = 0.025 from (0:inf);

    real w0, vl, lben, lrf, si, sq, b0, b1, b2, c0, c1, c2, c3, c4, c5, c6, c7;
    real x, ri_re, ri_im, rq_re, rq_im, iqm, iqa, gq_re, gq_im;
    real wi_re, wi_im, wq_re, wq_im, vi, vq, vcore, ih, iod, koff;

    analog begin
        w0 = 2 * `M_PI * f0;
        vl = V(VDDL, VSS) / 2;
        lben = (1 + tanh((V(BEN, VSS) - vl) / vlog)) / 2;
        lrf = (1 + tanh((V(RFEN, VSS) - vl) / vlog)) / 2;
        si = tanh((V(SI, VSS) - vl) / vlog);
        sq = tanh((V(SQ, VSS) - vl) / vlog);

        // bias state: tau dx/dt = lben - x while on; the off time constant tau_off as BEN falls
        koff = (1 - lben) * (tau / tau_off - 1);
        I(xb, VSS) <+ tau * ddt(V(xb, VSS));
        I(xb, VSS) <+ (V(xb, VSS) - lben) * (1 + koff);
        x = V(xb, VSS);

        // I cell: its code bits, multilinear weights of the 8 codes
        b0 = (1 + tanh((V(CI0, VSS) - vl) / vlog)) / 2;
        b1 = (1 + tanh((V(CI1, VSS) - vl) / vlog)) / 2;
        b2 = (1 + tanh((V(CI2, VSS) - vl) / vlog)) / 2;
        c0 = (1-b0)*(1-b1)*(1-b2); c1 = b0*(1-b1)*(1-b2); c2 = (1-b0)*b1*(1-b2); c3 = b0*b1*(1-b2);
        c4 = (1-b0)*(1-b1)*b2;     c5 = b0*(1-b1)*b2;     c6 = (1-b0)*b1*b2;     c7 = b0*b1*b2;
        ri_re = c0*ri0_re + c1*ri1_re + c2*ri2_re + c3*ri3_re + c4*ri4_re + c5*ri5_re + c6*ri6_re + c7;
        ri_im = c0*ri0_im + c1*ri1_im + c2*ri2_im + c3*ri3_im + c4*ri4_im + c5*ri5_im + c6*ri6_im;
        // Q cell
        b0 = (1 + tanh((V(CQ0, VSS) - vl) / vlog)) / 2;
        b1 = (1 + tanh((V(CQ1, VSS) - vl) / vlog)) / 2;
        b2 = (1 + tanh((V(CQ2, VSS) - vl) / vlog)) / 2;
        c0 = (1-b0)*(1-b1)*(1-b2); c1 = b0*(1-b1)*(1-b2); c2 = (1-b0)*b1*(1-b2); c3 = b0*b1*(1-b2);
        c4 = (1-b0)*(1-b1)*b2;     c5 = b0*(1-b1)*b2;     c6 = (1-b0)*b1*b2;     c7 = b0*b1*b2;
        rq_re = c0*rq0_re + c1*rq1_re + c2*rq2_re + c3*rq3_re + c4*rq4_re + c5*rq5_re + c6*rq6_re + c7;
        rq_im = c0*rq0_im + c1*rq1_im + c2*rq2_im + c3*rq3_im + c4*rq4_im + c5*rq5_im + c6*rq6_im;

        // cell weights: W_I = x s_I g r_I, W_Q = x s_Q g iq r_Q
        iqm = pow(10, iq_db / 20);
        iqa = iq_deg * `M_PI / 180;
        gq_re = iqm * (g_re * cos(iqa) - g_im * sin(iqa));
        gq_im = iqm * (g_re * sin(iqa) + g_im * cos(iqa));
        wi_re = x * si * (g_re * ri_re - g_im * ri_im);
        wi_im = x * si * (g_re * ri_im + g_im * ri_re);
        wq_re = x * sq * (gq_re * rq_re - gq_im * rq_im);
        wq_im = x * sq * (gq_re * rq_im + gq_im * rq_re);

        // core: the summed collectors' differential voltage
        vi = V(INIP, ININ);
        vq = V(INQP, INQN);
        vcore = wi_re * vi + wi_im * ddt(vi) / w0 + wq_re * vq + wq_im * ddt(vq) / w0;
        I(INIP, ININ) <+ cin * ddt(vi);
        I(INQP, INQN) <+ cin * ddt(vq);
        // the summed collectors as a source behind rcore (for probing; the output stage reads vcore)
        I(OUTP, VDDA) <+ (V(OUTP, VDDA) - vcore / 2) / rcore;
        I(OUTN, VDDA) <+ (V(OUTN, VDDA) + vcore / 2) / rcore;

        // output stage: a differential pair's limit, enabled by RFEN
        ih = itail / 2;
        iod = lrf * ih * tanh(gmo * vcore / ih);
        I(OCP, OCN) <+ iod;
        I(OCP, VDDA) <+ V(OCP, VDDA) / rsh;
        I(OCN, VDDA) <+ V(OCN, VDDA) / rsh;
        I(OCP, VSS) <+ cout * ddt(V(OCP, VSS));
        I(OCN, VSS) <+ cout * ddt(V(OCN, VSS));

        // VB1 line and the supply current
        I(VB1, VSS) <+ (V(VB1, VSS) - vb1 * x) / rb1;
        I(VDDA, VSS) <+ idda * x;
    end
endmodule
