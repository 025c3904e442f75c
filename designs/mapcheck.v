// mapcheck: a few gates and one flop for the Yosys map check of each written cell library.
module mapcheck (
    input  wire clk,
    input  wire a,
    input  wire b,
    input  wire c,
    input  wire d,
    output wire y,
    output reg  q
);

    assign y = (a & b) | (c & ~d);

    always @(posedge clk)
        q <= a ^ b ^ c;

endmodule
