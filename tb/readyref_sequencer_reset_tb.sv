// =============================================================================
// readyref_sequencer_reset_tb.sv  Icarus reset test of the sequencer
// =============================================================================

`timescale 1ns/1ps

module readyref_sequencer_reset_tb;

  localparam real PERIOD_NS  = 1000.0;
  localparam real SAMPLE_NS  = 250.0;
  localparam real RELEASE_NS = 5250.0;
  localparam real RUN_NS     = 40000.0;

  // ---------------------------------------------------------------------------
  // Power-up
  // ---------------------------------------------------------------------------
  // EN is high and both clocks are low from time zero. Each PGOOD starts
  // unknown, like every flop, and a #0 step drives it low at time zero, once
  // both DUTs wait on their events. Icarus needs that fall from unknown,
  // because a reset that is already low when the first process starts makes
  // no edge, and no flop would be cleared before a clock edge. The
  // stopped-clock case therefore shows that a falling reset clears every
  // flop with no clock. A flop that powers up set is covered by the Verilator
  // testbench, and a reset that is low all along by the powerup bench.

  logic CLK         = 1'b0;
  logic stopped_clk = 1'b0;
  logic EN          = 1'b1;
  logic running_pgood;
  logic stopped_pgood;
  wire  running_kick;
  wire  running_fast;
  wire  running_ready;
  wire  stopped_kick;
  wire  stopped_fast;
  wire  stopped_ready;

  always #(PERIOD_NS / 2.0) CLK = ~CLK;

  // Clock running, PGOOD rising after five clocks
  readyref_sequencer running (
    .CLK   (CLK),
    .EN    (EN),
    .PGOOD (running_pgood),
    .KICK  (running_kick),
    .FAST  (running_fast),
    .READY (running_ready)
  );

  // Clock held low, PGOOD low throughout
  readyref_sequencer stopped (
    .CLK   (stopped_clk),
    .EN    (EN),
    .PGOOD (stopped_pgood),
    .KICK  (stopped_kick),
    .FAST  (stopped_fast),
    .READY (stopped_ready)
  );

  initial begin
    #0;
    running_pgood = 1'b0;
    stopped_pgood = 1'b0;
    #(RELEASE_NS);
    running_pgood = 1'b1;
  end

  // ---------------------------------------------------------------------------
  // Samples
  // ---------------------------------------------------------------------------
  // Every output of both DUTs, from 1 ps after time zero, every quarter of a
  // clock, so a sample falls between each pair of edges.

  int  unknowns         = 0;
  real running_known_ns = -1.0;
  real stopped_known_ns = -1.0;

  function automatic int count_unknowns(logic kick, logic fast, logic ready);
    return ($isunknown(kick) ? 1 : 0) + ($isunknown(fast) ? 1 : 0) + ($isunknown(ready) ? 1 : 0);
  endfunction

  // Returns the time from which the outputs have been known, or -1
  function automatic real check(string name, logic kick, logic fast, logic ready, real known_ns);
    int found;
    found = count_unknowns(kick, fast, ready);
    if (found > 0) begin
      unknowns += found;
      $display("UNKNOWN %s at %0.3f ns: KICK %b FAST %b READY %b", name, $realtime, kick, fast, ready);
      return -1.0;
    end
    return known_ns < 0.0 ? $realtime : known_ns;
  endfunction

  function automatic void summary(string name, real known_ns, logic kick, logic fast, logic ready);
    if (known_ns < 0.0)
      $display("outputs of the %s case unknown at the end of the run", name);
    else
      $display("outputs of the %s case known from %0.3f ns on, KICK %b FAST %b READY %b at the end",
               name, known_ns, kick, fast, ready);
  endfunction

  initial begin
    #1ps;
    while ($realtime < RUN_NS) begin
      running_known_ns = check("running", running_kick, running_fast, running_ready, running_known_ns);
      stopped_known_ns = check("stopped", stopped_kick, stopped_fast, stopped_ready, stopped_known_ns);
      #(SAMPLE_NS);
    end
    summary("running", running_known_ns, running_kick, running_fast, running_ready);
    summary("stopped", stopped_known_ns, stopped_kick, stopped_fast, stopped_ready);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
