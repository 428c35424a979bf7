// =============================================================================
// readyref_sequencer_reset_tb.sv  Icarus reset test of the sequencer
// =============================================================================

`timescale 1ns/1ps

module readyref_sequencer_reset_tb;

  localparam real PERIOD_NS    = 1000.0;
  localparam int  RESET_CLOCKS = 20;
  localparam int  RUN_CLOCKS   = 40;

  // EN is tied high and PGOOD is low from time zero, as at power-up
  logic CLK   = 1'b0;
  logic EN    = 1'b1;
  logic PGOOD = 1'b0;
  wire  KICK;
  wire  FAST;
  wire  READY;

  always #(PERIOD_NS / 2.0) CLK = ~CLK;

  readyref_sequencer dut (
    .CLK   (CLK),
    .EN    (EN),
    .PGOOD (PGOOD),
    .KICK  (KICK),
    .FAST  (FAST),
    .READY (READY)
  );

  int unknowns     = 0;
  int known_edge   = 0;
  int edge_count   = 0;
  int sample_count = 0;

  function automatic int count_unknowns();
    return ($isunknown(KICK) ? 1 : 0) + ($isunknown(FAST) ? 1 : 0) + ($isunknown(READY) ? 1 : 0);
  endfunction

  // Power-up
  // The first edge after which every output is known is only printed,
  // because it depends on the open item ready_powerup.
  always @(posedge CLK) begin
    edge_count++;
    #1;
    if (known_edge == 0 && count_unknowns() == 0) known_edge = edge_count;
  end

  // Samples
  // One sample in the middle of each clock, from the last clock of the
  // reset window to the end of the run.
  always @(negedge CLK) begin
    sample_count++;
    if (sample_count >= RESET_CLOCKS && count_unknowns() > 0) begin
      unknowns += count_unknowns();
      $display("UNKNOWN at %0.3f us: KICK %b FAST %b READY %b", $realtime / 1000.0, KICK, FAST, READY);
    end
  end

  initial begin
    #(RESET_CLOCKS * PERIOD_NS + PERIOD_NS / 4.0);
    PGOOD = 1'b1;
    #((RUN_CLOCKS - RESET_CLOCKS) * PERIOD_NS);
    if (known_edge == 0)
      $display("outputs still unknown after %0d clock edges", edge_count);
    else
      $display("outputs known from clock edge %0d after time zero", known_edge);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
