module efuse_seq (clk,
    q,
    s);
 input clk;
 input q;
 output [15:0] s;

 wire \bits[3] ;
 wire net7;

 sg13g2_buf_4 clkbuf_0_clk (.A(clk),
    .X(net7));
 sg13g2_dfrbpq_1 \bits[3]$_DFFE_PN0P_  (.RESET_B(net7),
    .D(q),
    .Q(\bits[3] ),
    .CLK(net7));
 sg13g2_inv_1 _101_ (.A(\bits[3] ),
    .Y(s[2]));
 sg13g2_buf_1 clkload0 (.A(net7),
    .X());
endmodule
