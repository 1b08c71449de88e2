// small gate-level case for the SPICE writer: a bus, an escaped name, an assign, an open pin
module toy (clk,
    d,
    q,
    rst_n);
 input clk;
 input [1:0] d;
 output q;
 input rst_n;

 wire \x[0] ;
 wire z;

 sg13g2_nand2b_1 _1_ (.Y(\x[0] ),
    .B(d[0]),
    .A_N(d[1]));
 assign z = \x[0] ;
 sg13g2_dfrbp_1 \q$_DFF_  (.RESET_B(rst_n),
    .D(z),
    .Q(q),
    .Q_N(),
    .CLK(clk));
endmodule
