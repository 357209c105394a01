// Two-bit register in the layout of the flow's final netlist
module pair (clk,
    rst_n,
    d,
    q,
    q_n,
    zero);
 input clk;
 input rst_n;
 input [1:0] d;
 output [1:0] q;
 output q_n;
 output zero;

 wire _0_;
 wire net1;

 sg13g2_dfrbpq_1 \q[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(d[0]),
    .Q(q[0]),
    .CLK(clk));
 sg13g2_dfrbpq_1 \q[1]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_0_),
    .Q(net1),
    .CLK(clk));
 sg13g2_nand2_1 _1_ (.Y(_0_),
    .B(d[0]),
    .A(d[1]));
 sg13g2_inv_1 _2_ (.Y(q_n),
    .A(net1));
 sg13g2_inv_1 clkload0 (.A(clk));
 sg13g2_tielo _3_ (.L_LO(zero));
 sg13g2_fill_2 FILLER_0_1 ();
 assign q[1] = net1;
endmodule
