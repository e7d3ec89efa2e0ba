// 8x8 multiply-accumulate into 16 bits, the routed fixture's design
module mac8 (clk, rst_n, clear, a, b, acc);
  input clk;
  input rst_n;
  input clear;
  input [7:0] a;
  input [7:0] b;
  output reg [15:0] acc;

  reg [7:0] a_q;
  reg [7:0] b_q;
  reg clear_q;

  // Register the operands, then add their product to the sum
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      a_q <= 8'd0;
      b_q <= 8'd0;
      clear_q <= 1'b0;
      acc <= 16'd0;
    end else begin
      a_q <= a;
      b_q <= b;
      clear_q <= clear;
      acc <= (clear_q ? 16'd0 : acc) + a_q * b_q;
    end
endmodule
