// Controller bench around the behavioural array

`timescale 1ns/1ps

module ctrl_tb;

  localparam real PERIOD_NS        = 2.0;
  localparam real FIRST_EDGE_NS    = 1.0;
  localparam real RESET_RELEASE_NS = 2.0;
  localparam real SAMPLE_NS        = 0.5;
  localparam real EDGE_LOOK_NS     = 0.01;
  localparam int  RANDOM_ACCESSES  = 4000;
  localparam int  LONGEST_GAP      = 6;
  localparam int  PRINTED          = 40;
  localparam real WATCHDOG_NS      = 1.0e6;

  typedef enum logic [1:0] {PRECHARGE, WORDLINE, SENSE} phase_t;

  logic        clk = 1'b0;
  logic        rst_n, cs, we;
  logic [3:0]  a;
  logic [15:0] d;
  logic [3:0]  a_q;
  logic [15:0] d_q, q, wl;
  logic        wlen, pre_n, sae, wden, ready;

  iricol_ctrl dut (
    .clk(clk), .rst_n(rst_n), .cs(cs), .we(we), .a(a), .d(d),
    .a_q(a_q), .d_q(d_q), .wlen(wlen), .pre_n(pre_n), .sae(sae), .wden(wden), .ready(ready)
  );

  row_decoder decoder (.wlen(wlen), .a(a_q), .wl(wl));

  sram_array array (.wl(wl), .pre_n(pre_n), .sae(sae), .wden(wden), .d(d_q), .q(q));

  // Bench clock, first rising edge at 1 ns as in the sram bench
  initial begin
    #(FIRST_EDGE_NS);
    forever begin
      clk = 1'b1;
      #(PERIOD_NS / 2);
      clk = 1'b0;
      #(PERIOD_NS / 2);
    end
  end

  // Failure count and report
  int checks, failures;

  function automatic void fail(string check, string text);
    failures++;
    if (failures <= PRINTED)
      $display("FAIL %s at %.3f ns: %s", check, $realtime, text);
    else if (failures == PRINTED + 1)
      $display("further failures are counted but not printed");
  endfunction

  function automatic void expect_bit(string check, string name, logic seen, logic wanted);
    checks++;
    if (seen !== wanted)
      fail(check, $sformatf("%s is %b, expected %b", name, seen, wanted));
  endfunction

  // Reference sequencer and scoreboard
  phase_t      phase = PRECHARGE;
  logic        access_we = 1'b0;
  logic [3:0]  access_a = '0;
  logic [15:0] written_d = '0;
  logic [15:0] memory [16];
  bit          known [16];
  logic [15:0] read_expected;
  bit          read_known;
  int          accepted, reads_accepted, reads_checked;

  typedef struct packed {
    int          edge_ps;
    bit          listed;
    bit          write;
    logic [3:0]  row;
    logic [15:0] data;
  } access_t;
  // Icarus keeps no queue of structs, so the plan holds them as plain vectors
  logic [$bits(access_t) - 1:0] planned [$];

  // Ternaries pad the shorter string literal, so the names come from branches
  function automatic string kind(bit write);
    if (write)
      return "write";
    return "read";
  endfunction

  task automatic accept();
    access_t next;
    accepted++;
    checks++;
    if (planned.size() == 0) begin
      fail("access", $sformatf("an access started with none issued (WE %b, A %h)", we, a));
    end else begin
      next = planned.pop_front();
      if (next.edge_ps != $rtoi($realtime * 1000.0 + 0.5) || next.write != we || next.row !== a
          || (next.write && next.data !== d))
        fail("access", $sformatf("access for the edge at %.3f ns (%s row %0d) started at this edge as %s row %0d",
                                 next.edge_ps / 1000.0, kind(next.write), next.row, kind(we), a));

      // The sram sequence lists the data that each of its reads must return
      if (next.listed && !next.write && next.data !== memory[a])
        fail("sequence", $sformatf("the sram sequence expects %h from row %0d, which holds %h", next.data, a, memory[a]));
    end
    access_we = we;
    access_a = a;
    if (we) begin
      written_d = d;
      memory[a] = d;
      known[a] = 1;
    end else begin
      reads_accepted++;
      read_expected = memory[a];
      read_known = known[a];
    end
  endtask

  always @(posedge clk or negedge rst_n)
    if (!rst_n)
      phase <= PRECHARGE;
    else
      case (phase)
        PRECHARGE:
          if (cs === 1'b1) begin
            accept();
            phase <= WORDLINE;
          end
        WORDLINE:
          phase <= SENSE;
        default:
          phase <= PRECHARGE;
      endcase

  // Levels after every edge
  phase_t      sampled_phase = PRECHARGE;
  logic [15:0] q_held;
  bit          q_valid = 0;

  always @(posedge clk) begin
    #(SAMPLE_NS);
    if (rst_n === 1'b1) begin
      expect_bit("wordline", "WLEN", wlen, phase == WORDLINE);
      expect_bit("precharge", "PRE_N", pre_n, phase != PRECHARGE);
      expect_bit("sense", "SAE", sae, phase == SENSE && !access_we);
      expect_bit("write", "WDEN", wden, phase == WORDLINE && access_we);
      expect_bit("ready", "READY", ready, phase == PRECHARGE);
      checks++;
      if (a_q !== access_a)
        fail("address", $sformatf("A_q is %h, expected %h", a_q, access_a));
      checks++;
      if (d_q !== written_d)
        fail("data", $sformatf("D_q is %h, expected %h", d_q, written_d));

      // Each read against the scoreboard, then Q held until the next read's sense
      if (phase == PRECHARGE && sampled_phase == SENSE && !access_we) begin
        checks++;
        reads_checked++;
        if (!read_known)
          fail("read", $sformatf("row %0d was read before any write, so it has no expected value", access_a));
        else if (q !== read_expected)
          fail("read", $sformatf("row %0d read %h, expected %h", access_a, q, read_expected));
        q_held = read_expected;
        q_valid = 1;
      end else if (phase != SENSE && q_valid) begin
        checks++;
        if (q !== q_held)
          fail("hold", $sformatf("Q is %h between reads, expected %h", q, q_held));
      end
    end
    sampled_phase = phase;
  end

  // Edges of the control lines against the reference phase
  always @(posedge wlen) begin
    #(EDGE_LOOK_NS);
    checks++;
    if (phase != WORDLINE)
      fail("wordline", $sformatf("WLEN rose in phase %s, not at E0", phase.name()));
  end

  always @(negedge wlen) begin
    #(EDGE_LOOK_NS);
    checks++;
    if (rst_n === 1'b1 && phase != SENSE)
      fail("wordline", $sformatf("WLEN fell in phase %s, not at E1", phase.name()));
  end

  always @(posedge sae) begin
    #(EDGE_LOOK_NS);
    checks++;
    if (phase != SENSE || access_we)
      fail("sense", $sformatf("SAE rose in phase %s of a %s, not at a read's E1", phase.name(), kind(access_we)));
  end

  always @(posedge pre_n) begin
    #(EDGE_LOOK_NS);
    checks++;
    if (phase != WORDLINE)
      fail("precharge", $sformatf("PRE_N released in phase %s, not at E0", phase.name()));
  end

  always @(negedge pre_n) begin
    #(EDGE_LOOK_NS);
    checks++;
    if (rst_n === 1'b1 && phase != PRECHARGE)
      fail("precharge", $sformatf("PRE_N fell in phase %s, not at E2", phase.name()));
  end

  always @(posedge wden) begin
    #(EDGE_LOOK_NS);
    checks++;
    if (phase != WORDLINE || !access_we || wlen !== 1'b1)
      fail("write", $sformatf("WDEN rose in phase %s of a %s with WLEN %b", phase.name(), kind(access_we), wlen));
  end

  // Outputs move only on a rising clock edge
  realtime last_edge_at;

  always @(posedge clk)
    last_edge_at = $realtime;

  always @(wlen or pre_n or sae or wden or ready or a_q or d_q) begin
    if (rst_n === 1'b1 && $realtime != last_edge_at)
      fail("glitch", $sformatf("an output changed between clock edges: WLEN %b PRE_N %b SAE %b WDEN %b READY %b",
                               wlen, pre_n, sae, wden, ready));
  end

  // Stimulus
  int seed = 1;
  string sequence_path;
  int sequence_count;

  function automatic int random_below(int limit);
    return {$random(seed)} % limit;
  endfunction

  task automatic garbage();
    we = random_below(2);
    a = random_below(16);
    d = random_below(65536);
  endtask

  // The sram bench's accesses, with CS held high and the inputs moved 1 ns before each access edge
  task automatic run_sequence();
    int file, write, row, data, edge_ps;
    access_t next;
    file = $fopen(sequence_path, "r");
    if (file == 0) begin
      fail("sequence", $sformatf("cannot open %s", sequence_path));
      return;
    end
    while ($fscanf(file, "%d %d %h %d\n", write, row, data, edge_ps) == 4) begin
      next.edge_ps = edge_ps;
      next.listed = 1;
      next.write = write;
      next.row = row;
      next.data = data;
      if (edge_ps / 1000.0 - 1.0 < $realtime) begin
        fail("sequence", $sformatf("the access at %.3f ns comes too early", edge_ps / 1000.0));
        break;
      end
      #(edge_ps / 1000.0 - 1.0 - $realtime);
      cs = 1'b1;
      we = next.write;
      a = next.row;
      if (next.write)
        d = next.data;
      planned.push_back(next);
      sequence_count++;
    end
    $fclose(file);
    if (sequence_count == 0)
      fail("sequence", $sformatf("%s holds no access", sequence_path));
  endtask

  // Random accesses, each after a random gap with CS low and noise on the other inputs;
  // CS is random on the two busy edges, where it must be ignored.
  task automatic run_random();
    access_t next;
    for (int index = 0; index < RANDOM_ACCESSES; index++) begin
      repeat (random_below(2) ? 0 : 1 + random_below(LONGEST_GAP)) begin
        @(negedge clk);
        cs = 1'b0;
        garbage();
      end
      @(negedge clk);
      next.edge_ps = $rtoi(($realtime + PERIOD_NS / 2) * 1000.0 + 0.5);
      next.listed = 0;
      next.write = random_below(2);
      next.row = random_below(16);
      next.data = random_below(65536);
      cs = 1'b1;
      we = next.write;
      a = next.row;
      d = next.write ? next.data : random_below(65536);
      planned.push_back(next);
      repeat (2) begin
        @(negedge clk);
        cs = random_below(2);
        garbage();
      end
    end
    @(negedge clk);
    cs = 1'b0;
  endtask

  initial begin
    if (!$value$plusargs("sequence=%s", sequence_path))
      sequence_path = "sram_sequence.txt";
    void'($value$plusargs("seed=%d", seed));
    $display("ctrl_tb: sequence %s, seed %0d, %0d random accesses", sequence_path, seed, RANDOM_ACCESSES);

    rst_n = 1'b0;
    cs = 1'b0;
    we = 1'b0;
    a = '0;
    d = '0;
    #(RESET_RELEASE_NS);
    rst_n = 1'b1;

    // Every word is written by the sram sequence before any random access, so every read has
    // an expected value; a read of a word never written counts as a failure.
    run_sequence();
    @(posedge clk);
    @(negedge clk);
    cs = 1'b0;
    repeat (3) @(negedge clk);
    $display("ctrl_tb: %0d accesses of the sram sequence done at %.1f ns, %0d failures", sequence_count, $realtime, failures + array.violations);

    run_random();
    repeat (4) @(negedge clk);
    $display("ctrl_tb: %0d random accesses done at %.1f ns", RANDOM_ACCESSES, $realtime);

    // Every issued access started and every read was judged
    checks++;
    if (planned.size() != 0)
      fail("access", $sformatf("%0d issued accesses never started", planned.size()));
    checks++;
    if (accepted != sequence_count + RANDOM_ACCESSES || reads_checked != reads_accepted || reads_checked == 0)
      fail("coverage", $sformatf("%0d accesses started of %0d issued, %0d reads judged of %0d",
                                 accepted, sequence_count + RANDOM_ACCESSES, reads_checked, reads_accepted));

    failures += array.violations;
    $display("ctrl_tb: %0d reads judged, %0d array violations", reads_checked, array.violations);
    $display("ctrl_tb summary: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  // Stop a bench that never ends, with no summary
  initial begin
    #(WATCHDOG_NS);
    $display("FAIL watchdog: the bench ran past %.0f ns", WATCHDOG_NS);
    $finish;
  end

endmodule
