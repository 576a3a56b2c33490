module sar_sequencer (clk,
    rst_n,
    q);
 input clk;
 input rst_n;
 output q;

 wire _000_;
 wire \trim_gate.enable ;
 wire trim_clk;

 sg13g2_dfrbpq_1 \count[0]$_DFF_PN1_  (.RESET_B(rst_n),
    .D(_000_),
    .Q(q),
    .CLK(clk));
 sg13g2_dfrbpq_1 \count[1]$_DFF_PN1_  (.RESET_B(rst_n),
    .D(q),
    .Q(_000_),
    .CLK(trim_clk));
 sg13g2_dfrbp_1 hold_fall (.RESET_B(rst_n),
    .D(q),
    .CLK(clk));
 sg13g2_lgcp_1 \trim_gate.icg  (.GATE(\trim_gate.enable ),
    .CLK(clk),
    .GCLK(trim_clk));
 sg13g2_inv_1 _101_ (.A(q),
    .Y(\trim_gate.enable ));
 sg13g2_buf_2 clkbuf_0_clk (.A(clk),
    .X(clk_tree));
 sg13g2_fill_2 FILLER_0_0 ();
 sg13g2_decap_4 FILLER_0_2 ();
endmodule
