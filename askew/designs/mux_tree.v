// 8:1 multiplexer built as a tree of 2:1 multiplexers, for the mapping check
module mux2 (a0, a1, s, x);
  input a0;
  input a1;
  input s;
  output x;

  assign x = s ? a1 : a0;
endmodule

module mux_tree (d, s, y);
  input [7:0] d;
  input [2:0] s;
  output y;
  wire [3:0] first;
  wire [1:0] second;

  mux2 m0 (.a0(d[0]), .a1(d[1]), .s(s[0]), .x(first[0]));
  mux2 m1 (.a0(d[2]), .a1(d[3]), .s(s[0]), .x(first[1]));
  mux2 m2 (.a0(d[4]), .a1(d[5]), .s(s[0]), .x(first[2]));
  mux2 m3 (.a0(d[6]), .a1(d[7]), .s(s[0]), .x(first[3]));
  mux2 m4 (.a0(first[0]), .a1(first[1]), .s(s[1]), .x(second[0]));
  mux2 m5 (.a0(first[2]), .a1(first[3]), .s(s[1]), .x(second[1]));
  mux2 m6 (.a0(second[0]), .a1(second[1]), .s(s[2]), .x(y));
endmodule
