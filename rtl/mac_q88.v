// -----------------------------------------------------------------------------
// mac_q88.v    signed Q8.8 multiply-accumulate, 32-bit accumulator
// -----------------------------------------------------------------------------

module mac_q88 (
    input  wire               clk,
    input  wire               rst,
    input  wire               en,
    input  wire signed [15:0] a,
    input  wire signed [15:0] b,
    output reg  signed [31:0] acc
);

    // operand registers
    reg signed [15:0] a_q;
    reg signed [15:0] b_q;
    reg               en_q;

    // Q8.8 times Q8.8 is Q16.16 and fits 32 bits, -128.0 squared included
    wire signed [31:0] product = a_q * b_q;

    always @(posedge clk) begin
        if (rst) begin
            a_q  <= 16'sd0;
            b_q  <= 16'sd0;
            en_q <= 1'b0;
            acc  <= 32'sd0;
        end else begin
            a_q  <= a;
            b_q  <= b;
            en_q <= en;
            if (en_q)
                acc <= acc + product;
        end
    end

endmodule
