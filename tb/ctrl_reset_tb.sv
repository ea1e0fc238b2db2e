// Controller reset test

`timescale 1ns/1ps

module ctrl_reset_tb;

  localparam real PERIOD_NS     = 2.0;
  localparam real SETTLE_NS     = 0.1;
  localparam int  TRAFFIC_EDGES = 300;
  localparam int  PRINTED       = 40;
  localparam real WATCHDOG_NS   = 1.0e5;

  logic        clk = 1'b0;
  bit          clock_running = 1;
  logic        rst_n, cs, we;
  logic [3:0]  a;
  logic [15:0] d;
  logic [3:0]  a_q;
  logic [15:0] d_q;
  logic        wlen, pre_n, sae, wden, ready;

  iricol_ctrl dut (
    .clk(clk), .rst_n(rst_n), .cs(cs), .we(we), .a(a), .d(d),
    .a_q(a_q), .d_q(d_q), .wlen(wlen), .pre_n(pre_n), .sae(sae), .wden(wden), .ready(ready)
  );

  // Clock that can be held low
  initial begin
    #(PERIOD_NS / 2);
    forever begin
      if (clock_running)
        clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  // Failure count and report
  int checks, failures;
  bit watching = 0;

  function automatic void fail(string check, string text);
    failures++;
    if (failures <= PRINTED)
      $display("FAIL %s at %.3f ns: %s", check, $realtime, text);
    else if (failures == PRINTED + 1)
      $display("further failures are counted but not printed");
  endfunction

  function automatic string outputs();
    return $sformatf("WLEN %b PRE_N %b SAE %b WDEN %b READY %b A_q %h D_q %h",
                     wlen, pre_n, sae, wden, ready, a_q, d_q);
  endfunction

  // Icarus 13's $isunknown reports some concatenations of known bits as unknown, so the
  // reduction is used instead.
  function automatic void check_known(string when);
    checks++;
    if (^{wlen, pre_n, sae, wden, ready, a_q, d_q} === 1'bx)
      fail("unknown", $sformatf("%s: %s", when, outputs()));
  endfunction

  // Control lines of the precharge phase while reset is held
  function automatic void check_reset_levels(string when);
    checks++;
    if ({wlen, pre_n, sae, wden, ready} !== 5'b00001)
      fail("reset", $sformatf("%s: %s", when, outputs()));
  endfunction

  // No unknown from the assertion of reset on, at any change and after every clock edge
  always @(wlen or pre_n or sae or wden or ready or a_q or d_q)
    if (watching) begin
      #0;
      check_known("output change");
    end

  always @(clk)
    if (watching) begin
      #(SETTLE_NS);
      check_known("after a clock edge");
      if (rst_n === 1'b0)
        check_reset_levels("reset held with the clock running");
    end

  // Stimulus
  int seed = 1;

  function automatic int random_below(int limit);
    return {$random(seed)} % limit;
  endfunction

  task automatic random_inputs();
    cs = random_below(2);
    we = random_below(2);
    a = random_below(16);
    d = random_below(65536);
  endtask

  task automatic traffic(int edges);
    repeat (edges) begin
      @(negedge clk);
      random_inputs();
    end
  endtask

  // Start one access at the next edge and return a quarter period after its edge E0, E1 or E2
  task automatic into_access(bit write, int edge_index);
    @(negedge clk);
    cs = 1'b1;
    we = write;
    a = random_below(16);
    d = random_below(65536);
    repeat (edge_index + 1) begin
      @(posedge clk);
      #(PERIOD_NS / 4);
      cs = 1'b0;
    end
  endtask

  task automatic reset_pulse(string where);
    rst_n = 1'b0;
    #(SETTLE_NS);
    check_known(where);
    check_reset_levels(where);
    traffic(3);
    @(negedge clk);
    rst_n = 1'b1;
    cs = 1'b0;
  endtask

  initial begin
    void'($value$plusargs("seed=%d", seed));
    $display("ctrl_reset_tb: seed %0d", seed);

    // Power-up: reset asserted at once, clock running, inputs unknown, then random
    rst_n = 1'b0;
    cs = 1'bx;
    we = 1'bx;
    a = 'x;
    d = 'x;
    #(SETTLE_NS);
    watching = 1;
    check_known("power-up with reset asserted");
    check_reset_levels("power-up with reset asserted");
    repeat (3) @(negedge clk);
    traffic(3);
    @(negedge clk);
    rst_n = 1'b1;
    cs = 1'b0;
    $display("ctrl_reset_tb: reset released at %.1f ns, %0d failures", $realtime, failures);

    traffic(TRAFFIC_EDGES);
    @(negedge clk);
    cs = 1'b0;
    repeat (3) @(negedge clk);

    // Reset asserted inside each phase of a read and of a write, between clock edges
    for (int write = 0; write < 2; write++)
      for (int edge_index = 0; edge_index < 3; edge_index++) begin
        into_access(write, edge_index);
        reset_pulse($sformatf("reset asserted after E%0d of a %s", edge_index, write ? "write access" : "read access"));
        traffic(20);
        @(negedge clk);
        cs = 1'b0;
        repeat (3) @(negedge clk);
      end
    $display("ctrl_reset_tb: reset inside accesses done at %.1f ns, %0d failures", $realtime, failures);

    // Reset asserted and released with the clock stopped in a write's wordline phase
    into_access(1'b1, 0);
    clock_running = 0;
    #(PERIOD_NS);
    rst_n = 1'b0;
    #(SETTLE_NS);
    check_known("reset asserted with the clock stopped");
    check_reset_levels("reset asserted with the clock stopped");
    #(2 * PERIOD_NS);
    rst_n = 1'b1;
    #(PERIOD_NS);
    check_known("reset released with the clock stopped");
    check_reset_levels("reset released with the clock stopped");
    clock_running = 1;
    traffic(TRAFFIC_EDGES);
    repeat (3) @(negedge clk);

    $display("ctrl_reset_tb summary: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  // Stop a test that never ends, with no summary
  initial begin
    #(WATCHDOG_NS);
    $display("FAIL watchdog: the test ran past %.0f ns", WATCHDOG_NS);
    $finish;
  end

endmodule
