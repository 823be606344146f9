// -----------------------------------------------------------------------------
// mac_q88_tb.v    self-checking testbench of the Q8.8 MAC
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module mac_q88_tb;

    localparam integer VECTORS = 2000;
    localparam integer SEED    = 20240613;

    // design under test
    reg                clk = 1'b0;
    reg                rst = 1'b0;
    reg                en  = 1'b0;
    reg  signed [15:0] a   = 16'sd0;
    reg  signed [15:0] b   = 16'sd0;
    wire signed [31:0] acc;

    mac_q88 dut (.clk(clk), .rst(rst), .en(en), .a(a), .b(b), .acc(acc));

    // reference model
    reg  signed [15:0] model_a;
    reg  signed [15:0] model_b;
    reg                model_en;
    reg  signed [31:0] model_acc;
    reg  signed [63:0] wide;

    // coverage of the directed cases
    integer wraps_up   = 0;
    integer wraps_down = 0;
    integer holds      = 0;
    integer resets     = 0;

    integer cycle  = 0;
    integer checks = 0;
    integer seed   = SEED;
    integer index;

    // -------------------------------------------------------------------------
    // One clock cycle
    // -------------------------------------------------------------------------
    // Inputs change at the falling edge and acc is compared at the next
    // falling edge, half a period after the rising edge that loads it.

    task step(input reset, input enable, input signed [15:0] x, input signed [15:0] y);
        begin
            rst = reset;
            en  = enable;
            a   = x;
            b   = y;
            #5 clk = 1'b1;

            if (reset) begin
                if (model_en)
                    resets = resets + 1;
                model_a   = 16'sd0;
                model_b   = 16'sd0;
                model_en  = 1'b0;
                model_acc = 32'sd0;
            end else begin
                wide = model_acc + model_a * model_b;
                if (model_en) begin
                    if (wide > 64'sd2147483647)
                        wraps_up = wraps_up + 1;
                    if (wide < -64'sd2147483648)
                        wraps_down = wraps_down + 1;
                    model_acc = wide[31:0];
                end else if (model_a * model_b != 0) begin
                    holds = holds + 1;
                end
                model_a  = x;
                model_b  = y;
                model_en = enable;
            end

            #5 clk = 1'b0;
            cycle = cycle + 1;
            if (acc !== model_acc) begin
                $display("FAIL cycle %0d: expected %0d, got %0d", cycle, model_acc, acc);
                $finish(0);
            end
            checks = checks + 1;
        end
    endtask

    // an operand, one in eight from the corners of the Q8.8 range
    function signed [15:0] operand(input integer draw);
        begin
            case ((draw >>> 4) & 7)
                0:       operand = (draw & 1) ? -16'sd32768 : 16'sd32767;
                default: operand = draw[31:16];
            endcase
        end
    endfunction

    // -------------------------------------------------------------------------
    // Vectors
    // -------------------------------------------------------------------------

    initial begin
        // reset, held two cycles
        step(1, 0, 0, 0);
        step(1, 1, 16'sh1234, 16'sh4321);

        // -128.0 squared (2^30) in a row, past 2^31 - 1 to -2^31
        repeat (5) step(0, 1, -16'sd32768, -16'sd32768);

        // -128.0 times 127.996 in a row, below -2^31
        repeat (6) step(0, 1, -16'sd32768, 16'sd32767);

        // the other corners of the operand range
        step(0, 1, 16'sd32767, 16'sd32767);
        step(0, 1, 16'sd32767, -16'sd32768);
        step(0, 1, -16'sd1, -16'sd1);
        step(0, 1, -16'sd1, 16'sd1);
        step(0, 1, 16'sd256, -16'sd256);
        step(0, 1, 16'sd0, -16'sd32768);

        // enable low holds the accumulator
        repeat (4) step(0, 0, -16'sd32768, -16'sd32768);
        step(0, 1, 16'sd32767, 16'sd32767);
        step(0, 0, 16'sd32767, 16'sd32767);
        step(0, 1, -16'sd32768, 16'sd32767);

        // reset in mid-stream, enable and operands high
        step(0, 1, -16'sd32768, -16'sd32768);
        step(1, 1, -16'sd32768, -16'sd32768);
        repeat (3) step(0, 1, -16'sd32768, -16'sd32768);

        // fixed-seed vectors, a reset one cycle in 128, enable high in three of four
        for (index = 0; index < VECTORS; index = index + 1)
            step(($random(seed) & 127) == 0, ($random(seed) & 3) != 0,
                 operand($random(seed)), operand($random(seed)));

        if (wraps_up == 0 || wraps_down == 0 || holds == 0 || resets == 0) begin
            $display("FAIL coverage: %0d wraps up, %0d wraps down, %0d held cycles, %0d resets in mid-stream",
                     wraps_up, wraps_down, holds, resets);
            $finish(0);
        end
        $display("PASS %0d checks", checks);
        $finish(0);
    end

endmodule
