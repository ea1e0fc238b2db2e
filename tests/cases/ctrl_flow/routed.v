module iricol_ctrl (clk,
    cs,
    pre_n,
    ready,
    rst_n,
    sae,
    wden,
    we,
    wlen,
    a,
    a_q,
    d,
    d_q);
 input clk;
 input cs;
 output pre_n;
 output ready;
 input rst_n;
 output sae;
 output wden;
 input we;
 output wlen;
 input [3:0] a;
 output [3:0] a_q;
 input [15:0] d;
 output [15:0] d_q;

 wire net5;

 sg13g2_buf_1 input6 (.A(cs),
    .X(net5));
 sg13g2_dfrbpq_1 \a_q[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(net5),
    .Q(a_q[0]),
    .CLK(clk));
 sg13g2_inv_1 _8_ (.A(net5),
    .Y(ready));
 sg13g2_inv_2 clkload0 (.A(clk));
endmodule
