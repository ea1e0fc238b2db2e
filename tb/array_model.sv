// Behavioural array and column periphery

`timescale 1ns/1ps

module row_decoder #(
  parameter real DELAY_NS = 0.4
) (
  input  logic        wlen,
  input  logic [3:0]  a,
  output logic [15:0] wl
);

  logic [15:0] decoded;

  always_comb
    if (wlen === 1'b0)
      decoded = '0;
    else if (wlen === 1'b1 && ^a !== 1'bx)
      decoded = 16'b1 << a;
    else
      decoded = 'x;

  assign #(DELAY_NS) wl = decoded;

endmodule


module sram_array #(
  parameter real DEVELOP_NS = 0.3,
  parameter real SENSE_NS   = 0.2,
  parameter real RESTORE_NS = 0.5,
  parameter real WRITE_NS   = 1.2,
  parameter real MARGIN_NS  = 0.1
) (
  input  logic [15:0] wl,
  input  logic        pre_n,
  input  logic        sae,
  input  logic        wden,
  input  logic [15:0] d,
  output logic [15:0] q
);

  localparam int PRINTED = 20;
  localparam real SETTLE_NS = 0.001;

  logic [15:0] cells [16];
  logic [15:0] bl, blb;
  logic [15:0] write_data;
  logic [15:0] prev_wl;
  logic        prev_pre_n, prev_sae, prev_wden;
  int          open_row, write_row;
  bit          developed, writing, written, restore_spoiled;
  realtime     open_since, write_since, pre_rose_at, pre_fell_at, wl_fell_at;
  int          violations;

  initial begin
    foreach (cells[row]) cells[row] = 'x;
    bl = 'x;
    blb = 'x;
    q = 'x;
    prev_wl = 'x;
    prev_pre_n = 1'bx;
    prev_sae = 1'bx;
    prev_wden = 1'bx;
    open_row = -1;
    writing = 0;
    restore_spoiled = 1;
    pre_rose_at = -1.0e6;
    pre_fell_at = -1.0e6;
    wl_fell_at = -1.0e6;
    violations = 0;
  end

  function automatic void violation(string text);
    violations++;
    if (violations <= PRINTED)
      $display("FAIL array at %.3f ns: %s", $realtime, text);
  endfunction

  // Row index of the one open wordline: -1 for none, -2 for several or unknown
  function automatic int single_row(logic [15:0] lines);
    int found = -1;
    if (^lines === 1'bx)
      return -2;
    for (int row = 0; row < 16; row++)
      if (lines[row]) begin
        if (found >= 0)
          return -2;
        found = row;
      end
    return found;
  endfunction

  // Bring the bitlines and the cells up to now, on the inputs held so far
  function automatic void advance();
    if (open_row >= 0 && !developed && $realtime - open_since >= DEVELOP_NS) begin
      // A cell opened onto a bitline that was not restored is disturbed
      if (prev_wden !== 1'b1) begin
        for (int column = 0; column < 16; column++)
          if (bl[column] !== 1'b1 || blb[column] !== 1'b1)
            cells[open_row][column] = 1'bx;
        bl = bl & cells[open_row];
        blb = blb & ~cells[open_row];
      end
      developed = 1;
    end
    if (writing && !written && $realtime - write_since >= WRITE_NS) begin
      cells[write_row] = write_data;
      written = 1;
    end
  endfunction

  // Leave unknown every bit that an unfinished write was changing
  function automatic void cut_write();
    for (int column = 0; column < 16; column++)
      if (cells[write_row][column] !== write_data[column])
        cells[write_row][column] = 1'bx;
    violation($sformatf("write of row %0d cut short after %.3f ns of WDEN with its wordline (needs %.3f)",
                        write_row, $realtime - write_since, WRITE_NS));
  endfunction

  // Order of the wordlines against the precharge
  function automatic void check_edges();
    for (int row = 0; row < 16; row++) begin
      if (prev_wl[row] !== 1'b1 && wl[row] === 1'b1) begin
        if (pre_n !== 1'b1)
          violation($sformatf("wordline %0d rose with PRE_N %b", row, pre_n));
        else if ($realtime - pre_rose_at < MARGIN_NS)
          violation($sformatf("wordline %0d rose %.3f ns after PRE_N was released (needs %.3f)",
                              row, $realtime - pre_rose_at, MARGIN_NS));
      end
      if (prev_wl[row] === 1'b1 && wl[row] !== 1'b1)
        wl_fell_at = $realtime;
    end
    if (prev_pre_n === 1'b1 && pre_n !== 1'b1) begin
      if (wl !== '0)
        violation($sformatf("PRE_N fell with wordlines %h up", wl));
      else if ($realtime - wl_fell_at < MARGIN_NS)
        violation($sformatf("PRE_N fell %.3f ns after the last wordline fell (needs %.3f)",
                            $realtime - wl_fell_at, MARGIN_NS));
    end
  endfunction

  // Inputs that change in one time step reach the model over several delta cycles, through
  // the kit's buffer models. Wait 1 ps so that every step is judged on its settled inputs.
  always @(wl or pre_n or sae or wden or d) begin : column
    int row, now_open;
    bit now_writing;
    logic [15:0] sensed;

    #(SETTLE_NS);
    if (pre_n === 1'b1 && prev_pre_n !== 1'b1)
      pre_rose_at = $realtime;
    advance();
    check_edges();

    // Precharge restores the bitlines only if it lasts and nothing fights it
    if (pre_n === 1'b0 && prev_pre_n !== 1'b0) begin
      pre_fell_at = $realtime;
      restore_spoiled = 0;
    end
    if (pre_n !== 1'b1) begin
      if (pre_n !== 1'b0 || wden !== 1'b0)
        restore_spoiled = 1;
      bl = 'x;
      blb = 'x;
    end else if (prev_pre_n !== 1'b1) begin
      if (!restore_spoiled && $realtime - pre_fell_at >= RESTORE_NS) begin
        bl = '1;
        blb = '1;
      end
    end

    // Write drivers
    if (wden === 1'b1 && pre_n === 1'b1) begin
      bl = d;
      blb = ~d;
    end else if (wden !== 1'b0) begin
      bl = 'x;
      blb = 'x;
    end

    // A wordline against the precharge, or beside another, corrupts its row
    row = single_row(wl);
    for (int line = 0; line < 16; line++)
      if (wl[line] !== 1'b0 && (pre_n !== 1'b1 || row == -2))
        cells[line] = 'x;
    if (row == -2) begin
      bl = 'x;
      blb = 'x;
    end

    // Track the open row for bitline development
    now_open = (row >= 0 && pre_n === 1'b1) ? row : -1;
    if (now_open != open_row) begin
      open_row = now_open;
      open_since = $realtime;
      developed = 0;
    end

    // Track the write of the open row
    now_writing = wden === 1'b1 && now_open >= 0;
    if (now_writing && (!writing || write_row != now_open || write_data !== d)) begin
      if (writing && !written)
        cut_write();
      writing = 1;
      written = 0;
      write_row = now_open;
      write_data = d;
      write_since = $realtime;
    end else if (!now_writing && writing) begin
      if (!written)
        cut_write();
      writing = 0;
    end

    // Sense on the rising edge of SAE; the SR latches hold Q otherwise
    if (sae === 1'b1 && prev_sae !== 1'b1) begin
      for (int column = 0; column < 16; column++)
        if (prev_sae !== 1'b0 || pre_n !== 1'b1)
          sensed[column] = 1'bx;
        else if (bl[column] === 1'b1 && blb[column] === 1'b0)
          sensed[column] = 1'b1;
        else if (bl[column] === 1'b0 && blb[column] === 1'b1)
          sensed[column] = 1'b0;
        else
          sensed[column] = 1'bx;
      q <= #(SENSE_NS) sensed;
    end else if (sae !== 1'b0 && sae !== 1'b1) begin
      q <= #(SENSE_NS) 'x;
    end

    prev_wl = wl;
    prev_pre_n = pre_n;
    prev_sae = sae;
    prev_wden = wden;
  end

endmodule
