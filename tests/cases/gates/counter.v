module counter(clk, rst_n, q);
  input clk;
  input rst_n;
  output [1:0] q;
  wire [1:0] q;
  sg13g2_dfrbpq_1 \bit[0]  (.CLK(clk), .D(_0_), .Q(q[0]), .RESET_B(rst_n));
  sg13g2_inv_1 _1_ (.A(q[0]), .Y(_0_));
  sg13g2_dfrbpq_1 \bit[1]  (.CLK(q[0]), .D(q[1]), .Q(q[1]), .RESET_B(rst_n));
endmodule
