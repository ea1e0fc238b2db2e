// iricol access controller with a missing semicolon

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

  assign a_q = a
  assign d_q = d;
  assign {wlen, pre_n, sae, wden, ready} = 5'b00001;

endmodule
