// The controller under test for the logic benches (bench/logic/ctrl_tb.sv, ctrl_reset_tb.sv):
// rtl/ctrl.sv as written, or with +define+GATE the gate netlist that Yosys makes of it
// (build/ctrl/ctrl.v, rtl/ctrl_spice.tcl) on the kit's standard-cell Verilog models.
// It also brings out every register's clock pin (flop_clk) and state (flop_q), so that a bench
// can count toggles in power-down (design review R3). On the RTL those are the internal clocks
// gclk and sclk and the registers of rtl/ctrl.sv by name; on the gate netlist every flip-flop
// instance, listed by bench/logic/run.tcl in the generated flops_gate.svh.
`timescale 1ns/1ps
module ctrl_dut (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [4:0] phase,
    output wire        bias_en,
    output wire        rf_en,
    output wire        si,
    output wire        sq,
    output wire  [2:0] ci,
    output wire  [2:0] cq
);
`ifdef GATE
    // the gate netlist's ports are split into scalars (splitnets -ports)
    ctrl u (
        .clk(clk), .rst_n(rst_n), .pd(pd),
        .\phase[0] (phase[0]), .\phase[1] (phase[1]), .\phase[2] (phase[2]),
        .\phase[3] (phase[3]), .\phase[4] (phase[4]),
        .bias_en(bias_en), .rf_en(rf_en), .si(si), .sq(sq),
        .\ci[0] (ci[0]), .\ci[1] (ci[1]), .\ci[2] (ci[2]),
        .\cq[0] (cq[0]), .\cq[1] (cq[1]), .\cq[2] (cq[2])
    );
    // flop_clk and flop_q of every flip-flop instance of the netlist
`include "flops_gate.svh"
`else
    ctrl u (
        .clk(clk), .rst_n(rst_n), .pd(pd), .phase(phase),
        .bias_en(bias_en), .rf_en(rf_en), .si(si), .sq(sq), .ci(ci), .cq(cq)
    );
    wire [1:0] flop_clk = {u.gclk, u.sclk};
    wire [$bits(u.rst_sync) + $bits(u.rst_cnt) + $bits(u.pd_cnt) + 10 - 1:0] flop_q =
        {u.rst_sync, u.rst_cnt, u.pd_cnt, u.rf_q, u.si_q, u.sq_q, u.ci_q, u.cq_q, u.rel};
`endif
endmodule
