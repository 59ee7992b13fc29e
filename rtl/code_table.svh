// GENERATED FILE: written by bench/codegen.tcl from bench/weights/typ.txt; do not edit by hand.
// The code table of rovingbeam (design review R1): (nI, nQ) DAC codes for m = 0..7 of the phase
// word k = 8q + m; the controller rotates by q x 90 deg. Read by rtl/ctrl.sv and by the benches.
// Predicted from those weights: worst RMS phase error 2.21 deg, worst RMS gain error 0.35 dB.
function automatic logic [5:0] code_table(input logic [2:0] m);
    unique case (m)
        3'd0: code_table = {3'd7, 3'd0};
        3'd1: code_table = {3'd7, 3'd2};
        3'd2: code_table = {3'd7, 3'd3};
        3'd3: code_table = {3'd6, 3'd4};
        3'd4: code_table = {3'd5, 3'd5};
        3'd5: code_table = {3'd4, 3'd6};
        3'd6: code_table = {3'd2, 3'd6};
        3'd7: code_table = {3'd1, 3'd7};
        default: code_table = 6'd0;
    endcase
endfunction
