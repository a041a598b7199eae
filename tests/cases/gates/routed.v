module counter (clk,
    q,
    rst_n);
 input clk;
 output [1:0] q;
 input rst_n;

 wire _0_;
 wire \bit[0] ;
 wire net1;
 wire net2;
 wire spare;
 wire zero;

 sg13g2_buf_1 input1 (.A(rst_n),
    .X(net1));
 sg13g2_dfrbpq_1 \bit[0]$_DFF_PP0_  (.RESET_B(net1),
    .D(_0_),
    .Q(\bit[0] ),
    .CLK(clk));
 sg13g2_inv_1 _1_ (.Y(_0_),
    .A(\bit[0] ));
 sg13g2_dfrbpq_1 \bit[1]$_DFF_PP0_  (.RESET_B(net1),
    .D(zero),
    .Q(net2),
    .CLK(\bit[0] ));
 sg13g2_tielo tie_lo (.L_LO(zero));
 sg13g2_buf_1 output2 (.A(\bit[0] ),
    .X(q[0]));
 sg13g2_antennanp ANTENNA_1 (.A(clk));
 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_decap_4 DECAP_0_1 ();
 assign q[1] = net2;
endmodule
