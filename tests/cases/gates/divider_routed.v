// Generated: the routed divider (6_final.v) that flow/run.py wrote, kept as a test case for synth/gates_to_spice.py
module divider (clk,
    fb,
    pd,
    n);
 input clk;
 output fb;
 input pd;
 input [4:0] n;

 wire _00_;
 wire _01_;
 wire _02_;
 wire _03_;
 wire _04_;
 wire _05_;
 wire _06_;
 wire _07_;
 wire _08_;
 wire _09_;
 wire _10_;
 wire _11_;
 wire _12_;
 wire _13_;
 wire _14_;
 wire _15_;
 wire _16_;
 wire _17_;
 wire _18_;
 wire _19_;
 wire _20_;
 wire _21_;
 wire _22_;
 wire _23_;
 wire \count[0] ;
 wire \count[1] ;
 wire \count[2] ;
 wire \count[3] ;
 wire \count[4] ;
 wire net7;
 wire net1;
 wire net2;
 wire net3;
 wire net4;
 wire net5;
 wire net6;
 wire clknet_0_clk;
 wire clknet_1_0__leaf_clk;
 wire clknet_1_1__leaf_clk;

 sg13g2_nand3_1 _24_ (.B(\count[1] ),
    .C(\count[2] ),
    .A(\count[0] ),
    .Y(_07_));
 sg13g2_xnor2_1 _25_ (.Y(_08_),
    .A(\count[3] ),
    .B(_07_));
 sg13g2_nor3_2 _26_ (.A(net3),
    .B(net1),
    .C(net2),
    .Y(_09_));
 sg13g2_xnor2_1 _27_ (.Y(_10_),
    .A(net4),
    .B(_09_));
 sg13g2_mux2_1 _28_ (.A0(_08_),
    .A1(_10_),
    .S(net7),
    .X(_04_));
 sg13g2_nand2_1 _29_ (.Y(_11_),
    .A(\count[0] ),
    .B(\count[1] ));
 sg13g2_xnor2_1 _30_ (.Y(_12_),
    .A(\count[2] ),
    .B(_11_));
 sg13g2_o21ai_1 _31_ (.B1(net3),
    .Y(_13_),
    .A1(net1),
    .A2(net2));
 sg13g2_nor2b_1 _32_ (.A(_09_),
    .B_N(_13_),
    .Y(_14_));
 sg13g2_mux2_1 _33_ (.A0(_12_),
    .A1(_14_),
    .S(net7),
    .X(_03_));
 sg13g2_xnor2_1 _34_ (.Y(_15_),
    .A(\count[0] ),
    .B(\count[1] ));
 sg13g2_xor2_1 _35_ (.B(net2),
    .A(net1),
    .X(_16_));
 sg13g2_nand2_1 _36_ (.Y(_17_),
    .A(net7),
    .B(_16_));
 sg13g2_o21ai_1 _37_ (.B1(_17_),
    .Y(_02_),
    .A1(net7),
    .A2(_15_));
 sg13g2_nand2_1 _38_ (.Y(_18_),
    .A(net7),
    .B(net1));
 sg13g2_o21ai_1 _39_ (.B1(_18_),
    .Y(_01_),
    .A1(\count[0] ),
    .A2(net7));
 sg13g2_nand4_1 _40_ (.B(\count[2] ),
    .C(\count[3] ),
    .A(\count[1] ),
    .Y(_19_),
    .D(\count[4] ));
 sg13g2_nor2_1 _41_ (.A(\count[0] ),
    .B(_19_),
    .Y(_00_));
 sg13g2_nand4_1 _42_ (.B(\count[1] ),
    .C(\count[2] ),
    .A(\count[0] ),
    .Y(_20_),
    .D(\count[3] ));
 sg13g2_xnor2_1 _43_ (.Y(_21_),
    .A(\count[4] ),
    .B(_20_));
 sg13g2_nor4_2 _44_ (.A(net3),
    .B(net4),
    .C(net1),
    .Y(_22_),
    .D(net2));
 sg13g2_xnor2_1 _45_ (.Y(_23_),
    .A(net5),
    .B(_22_));
 sg13g2_mux2_1 _46_ (.A0(_21_),
    .A1(_23_),
    .S(net7),
    .X(_05_));
 sg13g2_inv_1 _47_ (.Y(_06_),
    .A(net6));
 sg13g2_buf_4 clkbuf_0_clk (.X(clknet_0_clk),
    .A(clk));
 sg13g2_buf_4 clkbuf_1_0__f_clk (.X(clknet_1_0__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_buf_4 clkbuf_1_1__f_clk (.X(clknet_1_1__leaf_clk),
    .A(clknet_0_clk));
 sg13g2_dfrbpq_1 \count[0]$_DFF_PP0_  (.RESET_B(_06_),
    .D(_01_),
    .Q(\count[0] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \count[1]$_DFF_PP0_  (.RESET_B(_06_),
    .D(_02_),
    .Q(\count[1] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \count[2]$_DFF_PP0_  (.RESET_B(_06_),
    .D(_03_),
    .Q(\count[2] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \count[3]$_DFF_PP0_  (.RESET_B(_06_),
    .D(_04_),
    .Q(\count[3] ),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \count[4]$_DFF_PP0_  (.RESET_B(_06_),
    .D(_05_),
    .Q(\count[4] ),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \fb$_DFF_PP0_  (.RESET_B(_06_),
    .D(_00_),
    .Q(net7),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_buf_1 input1 (.A(n[0]),
    .X(net1));
 sg13g2_buf_1 input2 (.A(n[1]),
    .X(net2));
 sg13g2_buf_1 input3 (.A(n[2]),
    .X(net3));
 sg13g2_buf_1 input4 (.A(n[3]),
    .X(net4));
 sg13g2_buf_1 input5 (.A(n[4]),
    .X(net5));
 sg13g2_buf_1 input6 (.A(pd),
    .X(net6));
 sg13g2_buf_1 output7 (.A(net7),
    .X(fb));
endmodule
