// rovingbeam controller: registers the 5-bit phase word, maps it through the code table to the
// Gilbert cells' sign bits and DAC codes, and sequences wake and sleep (architecture, "Wake and
// sleep"; design review R3; second review, case 1).
//
//   phase word k = 8q + m: the code table gives (nI, nQ) for m; quadrant q rotates the vector by
//   q x 90 deg:  q=0 (+nI,+nQ)  q=1 (-nQ,+nI)  q=2 (-nI,-nQ)  q=3 (+nQ,-nI).
//
//   Power-down (pd high): the internal clock is held high by one static OR gate, so no register
//   toggles; bias_en = !pd at once; codes, signs and rf_en clear asynchronously.
//   Wake (pd falls while clk is high, as from a rising-edge flop of the radar's sequencer):
//   bias_en rises at once; the clock restarts at the next rising edge; rf_en and the codes are
//   released at the WAKE_EDGES-th rising edge after pd falls, when every bias line has settled
//   (the bias block's wake boost brings the lines from 0 V to 1 % within 3.5 to 8.7 ns at the
//   slow corner, bias bench, design review R11; 2 edges of the 250 MHz clock put the release at
//   4 to 8 ns after pd falls, 7.5 ns in the benches). rf_en also gates the output stage's tail.
//   Reset: rst_n low holds bias_en, rf_en and every code low (asynchronous assert, release
//   synchronised to clk; the synchroniser's clock is held too once released and in power-down).
//   Two clears, one asynchronous control a flip-flop (design review R27): reset clears the data
//   registers and the reset-side count, pd clears the release mask and the wake-side count; each
//   output is its data register AND the mask, so either clear reaches it in any state of the
//   other. Hazard: a clear shared by reset and pd stays low while pd is high, so a reset then
//   makes no edge on it, and the RTL stays unknown where the gates clear.
`timescale 1ns/1ps
module ctrl #(
    parameter int WAKE_EDGES = 2  // at least 2: the data registers load 0 at an edge before release
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic [4:0] phase,
    output logic       bias_en,
    output logic       rf_en,
    output logic       si,
    output logic       sq,
    output logic [2:0] ci,
    output logic [2:0] cq
);
`include "code_table.svh"

    // One static gate holds the internal clock high in power-down (R3).
    logic gclk;
    assign gclk = clk | pd;

    // Reset synchroniser: asynchronous assert, synchronous release. Its own clock is held high
    // only once reset is released and pd is high, so a reset released during power-down still
    // completes (the first wake then needs no extra edges), and nothing toggles in power-down.
    logic [1:0] rst_sync;
    logic       rst_ok;
    logic       sclk;
    assign sclk = clk | (pd & rst_ok);
    always_ff @(posedge sclk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    assign rst_ok = rst_sync[1];

    // Bias follows pd at once, without waiting for a clock edge.
    assign bias_en = rst_ok & ~pd;

    // Release at the WAKE_EDGES-th rising edge of gclk after both reset and pd are released:
    // a shift register of ones on each side, each cleared by its own side.
    localparam int NW = WAKE_EDGES - 1;
    logic [NW-1:0] rst_cnt, pd_cnt;
    logic          release_now;
    always_ff @(posedge gclk or negedge rst_ok)
        if (!rst_ok) rst_cnt <= '0;
        else         rst_cnt <= NW'({rst_cnt, 1'b1});
    always_ff @(posedge gclk or posedge pd)
        if (pd) pd_cnt <= '0;
        else    pd_cnt <= NW'({pd_cnt, 1'b1});
    assign release_now = rst_cnt[NW-1] & pd_cnt[NW-1];

    // Map the phase word: table for m, rotation for q.
    logic [2:0] n_i, n_q, mag_i, mag_q;
    logic       neg_i, neg_q;
    assign {n_i, n_q} = code_table(phase[2:0]);
    always_comb begin
        unique case (phase[4:3])
            2'd0: begin mag_i = n_i; neg_i = 1'b0; mag_q = n_q; neg_q = 1'b0; end
            2'd1: begin mag_i = n_q; neg_i = 1'b1; mag_q = n_i; neg_q = 1'b0; end
            2'd2: begin mag_i = n_i; neg_i = 1'b1; mag_q = n_q; neg_q = 1'b1; end
            default: begin mag_i = n_q; neg_i = 1'b0; mag_q = n_i; neg_q = 1'b1; end
        endcase
    end

    // Data registers (cleared by reset): loaded with the mapped word at release, with 0 before,
    // so that they are 0 when the mask rises with them (no glitch at the release edge).
    logic       rf_q, si_q, sq_q;
    logic [2:0] ci_q, cq_q;
    always_ff @(posedge gclk or negedge rst_ok)
        if (!rst_ok) begin
            rf_q <= 1'b0;
            si_q <= 1'b0;
            sq_q <= 1'b0;
            ci_q <= 3'd0;
            cq_q <= 3'd0;
        end else begin
            rf_q <= release_now;
            // sign bit high = positive weight (quad base line A on VQH)
            si_q <= release_now & ~neg_i;
            sq_q <= release_now & ~neg_q;
            ci_q <= release_now ? mag_i : 3'd0;
            cq_q <= release_now ? mag_q : 3'd0;
        end

    // Release mask (cleared by pd): rises with the data registers at the release edge.
    logic rel;
    always_ff @(posedge gclk or posedge pd)
        if (pd) rel <= 1'b0;
        else    rel <= release_now;

    assign rf_en = rf_q & rel;
    assign si    = si_q & rel;
    assign sq    = sq_q & rel;
    assign ci    = ci_q & {3{rel}};
    assign cq    = cq_q & {3{rel}};
endmodule
