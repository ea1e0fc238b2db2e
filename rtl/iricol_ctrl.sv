// iricol access controller

module iricol_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        cs,
  input  logic        we,
  input  logic [3:0]  a,
  input  logic [15:0] d,
  output logic [3:0]  a_q,
  output logic [15:0] d_q,
  output logic        wlen,
  output logic        pre_n,
  output logic        sae,
  output logic        wden,
  output logic        ready
);

  logic wlen_q, pre_n_q, sae_q, wden_q, we_q;
  logic start;
  logic clk_seq, clk_addr, clk_data;

  // Accept a request in the precharge phase
  assign start = cs & ~pre_n_q;

  // Gate the address and data clocks
  // The sequencer flops run from an always-enabled gate of the same cell, so
  // WLEN and A_q leave their flops with the same clock insertion delay.
  sg13g2_lgcp_1 u_gate_seq  (.GCLK(clk_seq),  .CLK(clk), .GATE(1'b1));
  sg13g2_lgcp_1 u_gate_addr (.GCLK(clk_addr), .CLK(clk), .GATE(start));
  sg13g2_lgcp_1 u_gate_data (.GCLK(clk_data), .CLK(clk), .GATE(start & we));

  // Register address and write flag once per access
  always_ff @(posedge clk_addr or negedge rst_n)
    if (!rst_n) begin
      a_q  <= '0;
      we_q <= 1'b0;
    end else begin
      a_q  <= a;
      we_q <= we;
    end

  // Register write data on writes only
  always_ff @(posedge clk_data or negedge rst_n)
    if (!rst_n) d_q <= '0;
    else        d_q <= d;

  // Sequence wordline, sense and precharge
  // State is held in the control flops themselves: precharge is (wlen, pre_n) = (0, 0),
  // wordline is (1, 1) and sense is (0, 1).
  always_ff @(posedge clk_seq or negedge rst_n)
    if (!rst_n) begin
      wlen_q  <= 1'b0;
      pre_n_q <= 1'b0;
      sae_q   <= 1'b0;
      wden_q  <= 1'b0;
    end else begin
      wlen_q  <= start;
      pre_n_q <= start | wlen_q;
      sae_q   <= wlen_q & ~we_q;
      wden_q  <= start & we;
    end

  // Drive the column lines
  sg13g2_buf_4  u_buf_pre_n (.X(pre_n), .A(pre_n_q));
  sg13g2_buf_8  u_buf_sae   (.X(sae),   .A(sae_q));
  sg13g2_buf_8  u_buf_wden  (.X(wden),  .A(wden_q));

  assign wlen  = wlen_q;
  assign ready = ~pre_n_q;

endmodule
