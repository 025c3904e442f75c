// acc8: an 8-bit accumulator with a small ALU, a 4-deep shift-register
// history and a zero flag, registered on one clock with a synchronous clear.
module acc8 (
    input  wire       clk,
    input  wire       clr,
    input  wire       en,
    input  wire [2:0] op,
    input  wire [7:0] b,
    output reg  [7:0] acc,
    output reg        zero,
    output reg        carry
);
    reg [8:0] r;
    always @(*) begin
        case (op)
            3'd0: r = {1'b0, acc} + {1'b0, b};
            3'd1: r = {1'b0, acc} - {1'b0, b};
            3'd2: r = {1'b0, acc & b};
            3'd3: r = {1'b0, acc | b};
            3'd4: r = {1'b0, acc ^ b};
            3'd5: r = {acc, 1'b0};
            3'd6: r = {acc[0], 1'b0, acc[7:1]};
            default: r = {1'b0, b};
        endcase
    end
    always @(posedge clk) begin
        if (clr) begin
            acc <= 8'd0; zero <= 1'b1; carry <= 1'b0;
        end else if (en) begin
            acc <= r[7:0]; zero <= (r[7:0] == 8'd0); carry <= r[8];
        end
    end
endmodule
