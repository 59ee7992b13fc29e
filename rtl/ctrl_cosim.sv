// The controller with one scalar port a signal, for ngspice's d_cosim (Icarus): the func bench
// runs the RTL in place of the standard cells (design review R8). Inputs in the order of the
// d_cosim input vector, then outputs in the order of its output vector.
`timescale 1ns/1ps
module ctrl_cosim (
    input  logic clk, rst_n, pd, phase0, phase1, phase2, phase3, phase4,
    output logic bias_en, rf_en, si, sq, ci0, ci1, ci2, cq0, cq1, cq2
);
    ctrl u_ctrl (
        .clk, .rst_n, .pd,
        .phase({phase4, phase3, phase2, phase1, phase0}),
        .bias_en, .rf_en, .si, .sq,
        .ci({ci2, ci1, ci0}),
        .cq({cq2, cq1, cq0})
    );
endmodule
