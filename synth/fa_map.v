// -----------------------------------------------------------------------------
// fa_map.v    Yosys $fa cells to sky130_fd_sc_hd__fa_1
// -----------------------------------------------------------------------------

// A bit with a constant input stays logic for abc, because the own library
// holds no tie cell to drive a constant pin of fa_1.
(* techmap_celltype = "$fa" *)
module _abceff_fa (A, B, C, X, Y);
    parameter WIDTH = 1;

    (* force_downto *) input  [WIDTH-1:0] A, B, C;
    (* force_downto *) output [WIDTH-1:0] X, Y;

    parameter _TECHMAP_CONSTMSK_A_ = {WIDTH{1'b0}};
    parameter _TECHMAP_CONSTMSK_B_ = {WIDTH{1'b0}};
    parameter _TECHMAP_CONSTMSK_C_ = {WIDTH{1'b0}};

    genvar i;
    generate
        for (i = 0; i < WIDTH; i = i + 1) begin : slice
            if (_TECHMAP_CONSTMSK_A_[i] || _TECHMAP_CONSTMSK_B_[i] || _TECHMAP_CONSTMSK_C_[i]) begin : gates
                assign Y[i] = A[i] ^ B[i] ^ C[i];
                assign X[i] = (A[i] & B[i]) | (A[i] & C[i]) | (B[i] & C[i]);
            end else begin : adder
                sky130_fd_sc_hd__fa_1 cell (
                    .A    (A[i]),
                    .B    (B[i]),
                    .CIN  (C[i]),
                    .COUT (X[i]),
                    .SUM  (Y[i])
                );
            end
        end
    endgenerate
endmodule
