// =============================================================================
// readyref_sequencer_tb.sv  self-checking Verilator testbench of the sequencer
// =============================================================================

`timescale 1ns/1ps

module readyref_sequencer_tb;

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------
  // The DUT keeps its default counts, as in d_cosim, so they are typed here.
  // Edges are counted from the later rise of EN and PGOOD. The synchroniser
  // releases the counter on the second edge, and each output changes one
  // edge after its compare, so KICK falls on edge 5, FAST on edge 11 and
  // READY rises on edge 12. The start-up delays are those of doc/notes.rst
  // at tt (1.20) and at the slowest crossing before the load preset of
  // 1.35 (1.28), kept as the slow case.

  localparam int  KICK_COUNT  = 3;
  localparam int  FAST_COUNT  = 9;
  localparam int  READY_COUNT = 10;
  localparam int  SYNC_EDGES  = 2;
  localparam int  KICK_EDGE   = SYNC_EDGES + KICK_COUNT;
  localparam int  FAST_EDGE   = SYNC_EDGES + FAST_COUNT;
  localparam int  READY_EDGE  = SYNC_EDGES + READY_COUNT;

  localparam real PERIOD_NS       = 1000.0;
  localparam real VDD_NOMINAL     = 1.8;
  localparam real VDD_DIP         = 1.40;
  localparam real VREF_FINAL      = 0.75;
  localparam real VREF_TOLERANCE  = 0.005;
  localparam real WAKE_LIMIT_NS   = 20000.0;
  localparam real STARTUP_NS      = 1500.0;
  localparam real STARTUP_SLOW_NS = 6100.0;
  localparam int  PHASES          = 20;
  localparam int  RANDOM_EVENTS   = 300;
  localparam int  RANDOM_SEED     = 32'h2545_f491;

  // ---------------------------------------------------------------------------
  // DUT and reference model
  // ---------------------------------------------------------------------------

  logic CLK = 1'b0;
  logic EN  = 1'b1;
  real  VDD = 0.0;
  real  startup_ns = STARTUP_NS;
  logic PGOOD;
  real  VREF;
  logic KICK;
  logic FAST;
  logic READY;

  always #(PERIOD_NS / 2.0) CLK = ~CLK;

  readyref_sequencer dut (
    .CLK   (CLK),
    .EN    (EN),
    .PGOOD (PGOOD),
    .KICK  (KICK),
    .FAST  (FAST),
    .READY (READY)
  );

  readyref_reference_model #(
    .VREF_FINAL (VREF_FINAL)
  ) reference (
    .EN         (EN),
    .FAST       (FAST),
    .VDD        (VDD),
    .startup_ns (startup_ns),
    .PGOOD      (PGOOD),
    .VREF       (VREF)
  );

  // ---------------------------------------------------------------------------
  // Reporting
  // ---------------------------------------------------------------------------
  // Failure lines carry no equals sign, because signoff reads every
  // "name = value" line of the output as a figure. A MISS line would name an
  // open item of signoff/pending and count in known_misses, never in
  // failures.

  int    failures     = 0;
  int    known_misses = 0;
  string case_name    = "start";

  function automatic void fail_in(string name, string message);
    failures++;
    $display("FAIL %s at %0.3f us: %s", name, $realtime / 1000.0, message);
  endfunction

  function automatic void fail(string message);
    fail_in(case_name, message);
  endfunction

  // ---------------------------------------------------------------------------
  // Edge bookkeeping
  // ---------------------------------------------------------------------------
  // Edges are counted while EN and PGOOD are both high. Every stimulus below
  // lands between clock edges, so no count depends on event order.

  logic both_high;
  int   edges         = 0;
  real  edge_ns       = -1.0;
  real  ready_rise_ns = -1.0;
  int   ready_rises   = 0;
  real  worst_error   = 0.0;
  real  longest_wake  = 0.0;

  assign both_high = EN && PGOOD;

  always @(posedge both_high) edges = 0;

  // Every edge with PGOOD low leaves the sequence at its start
  always @(posedge CLK) begin
    edge_ns = $realtime;
    if (both_high) edges++;
    #1ps;
    if (EN && !PGOOD && !(KICK && FAST && !READY))
      fail($sformatf("KICK %b FAST %b READY %b after an edge with PGOOD low", KICK, FAST, READY));
  end

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------

  function automatic void check_edge(string what, int expected);
    if ($realtime != edge_ns)
      fail($sformatf("%s off a clock edge", what));
    else if (edges != expected)
      fail($sformatf("%s at edge %0d after EN and PGOOD, not %0d", what, edges, expected));
  endfunction

  // KICK and FAST follow EN
  always @(posedge EN) begin
    #1ps;
    if (EN && !(KICK && FAST))
      fail($sformatf("KICK %b FAST %b 1 ps after EN rose", KICK, FAST));
  end

  always @(negedge EN) begin
    #1ps;
    if (!EN && (KICK || FAST || READY))
      fail($sformatf("KICK %b FAST %b READY %b 1 ps after EN fell", KICK, FAST, READY));
  end

  always @(posedge KICK) if (!EN) fail("KICK rose with EN low");
  always @(posedge FAST) if (!EN) fail("FAST rose with EN low");

  // Clocked falls of KICK and FAST
  always @(negedge KICK) if (EN) check_edge("KICK fell", KICK_EDGE);
  always @(negedge FAST) if (EN) check_edge("FAST fell", FAST_EDGE);

  // READY rise, with VREF settled
  always @(posedge READY) begin
    real error;
    ready_rise_ns = $realtime;
    ready_rises++;
    if (!EN || !PGOOD)
      fail($sformatf("READY rose with EN %b PGOOD %b", EN, PGOOD));
    else
      check_edge("READY rose", READY_EDGE);
    error = (VREF - VREF_FINAL) / VREF_FINAL;
    if (error < 0.0) error = -error;
    if (error > worst_error) worst_error = error;
    if (error > VREF_TOLERANCE)
      fail($sformatf("READY rose with VREF at %0.4f V, %0.3f %% from %0.3f V",
                     VREF, 100.0 * error, VREF_FINAL));
  end

  // READY falls only with EN or PGOOD, and never stays high without both
  always @(negedge READY) if (EN && PGOOD) fail("READY fell with EN and PGOOD high");

  always @(READY or EN or PGOOD) begin
    #1ps;
    if (READY && !both_high)
      fail($sformatf("READY high with EN %b PGOOD %b", EN, PGOOD));
  end

  // A low PGOOD restarts the sequence at once, before READY and after it
  always @(negedge PGOOD) begin
    if (EN) begin
      #1ps;
      if (EN && !PGOOD && !(KICK && FAST && !READY))
        fail($sformatf("KICK %b FAST %b READY %b 1 ps after PGOOD fell", KICK, FAST, READY));
    end
  end

  // ---------------------------------------------------------------------------
  // Stimulus tasks
  // ---------------------------------------------------------------------------

  task automatic after_edge(real offset_ns);
    @(posedge CLK);
    #(offset_ns);
  endtask

  task automatic ramp_supply(real from, real to, real duration_ns);
    int steps = int'(duration_ns / 100.0);
    for (int step = 1; step <= steps; step++) begin
      #100.0;
      VDD = from + (to - from) * step / steps;
    end
  endtask

  task automatic dip_supply(real volts, real width_ns);
    VDD = volts;
    #(width_ns);
    VDD = VDD_NOMINAL;
  endtask

  // A dip that takes PGOOD low, checked 1 ps in
  task automatic pgood_drop(real volts, real width_ns);
    VDD = volts;
    #1ps;
    expect_outputs(1'b1, 1'b1, 1'b0, $sformatf("1 ps into a %0.0f ns PGOOD drop", width_ns));
    #(width_ns - 0.001);
    VDD = VDD_NOMINAL;
  endtask

  // The short delay lets the edge count restart before it is read
  task automatic wait_release();
    wait (both_high);
    #1ps;
  endtask

  task automatic wait_edges(int count);
    while (edges < count) begin
      @(posedge CLK);
      #1ps;
    end
  endtask

  function automatic void expect_outputs(logic kick, logic fast, logic ready, string when);
    if (KICK !== kick || FAST !== fast || READY !== ready)
      fail($sformatf("KICK %b FAST %b READY %b %s, expected %b %b %b",
                     KICK, FAST, READY, when, kick, fast, ready));
  endfunction

  // Every edge of a wake-up, counted from the later rise of EN and PGOOD
  task automatic expect_wake(real en_rise_ns, bit timed);
    logic kick;
    logic fast;
    logic ready;
    wait_release();
    while (edges <= READY_EDGE) begin
      @(posedge CLK);
      #1ps;
      if (!both_high) begin
        fail($sformatf("EN or PGOOD fell at edge %0d of the wake-up", edges));
        return;
      end
      kick  = edges <  KICK_EDGE;
      fast  = edges <  FAST_EDGE;
      ready = edges >= READY_EDGE;
      if (KICK !== kick || FAST !== fast || READY !== ready) begin
        expect_outputs(kick, fast, ready, $sformatf("after edge %0d", edges));
        return;
      end
    end
    if (!timed) return;
    if (ready_rise_ns - en_rise_ns > longest_wake) longest_wake = ready_rise_ns - en_rise_ns;
    if (ready_rise_ns - en_rise_ns > WAKE_LIMIT_NS)
      fail($sformatf("EN to READY %0.2f us", (ready_rise_ns - en_rise_ns) / 1000.0));
  endtask

  task automatic wake(real offset_ns);
    real en_rise_ns;
    EN = 1'b0;
    #5000.0;
    after_edge(offset_ns);
    EN = 1'b1;
    en_rise_ns = $realtime;
    expect_wake(en_rise_ns, 1'b1);
  endtask

  // ---------------------------------------------------------------------------
  // Fixed-seed random numbers
  // ---------------------------------------------------------------------------

  int unsigned random_state = RANDOM_SEED;

  function automatic int unsigned next_random(int unsigned range);
    random_state ^= random_state << 13;
    random_state ^= random_state >> 17;
    random_state ^= random_state << 5;
    return random_state % range;
  endfunction

  // ---------------------------------------------------------------------------
  // Power-up with the flops set and the clock stopped
  // ---------------------------------------------------------------------------
  // Every flop starts at zero in this simulator, so the power-up state is
  // written at time zero. PGOOD starts high for 1 ps, because a reset that
  // is low from time zero makes no edge and would leave even a correct
  // design uncleared. The count keeps its zero.

  logic powerup_clk   = 1'b0;
  logic powerup_pgood = 1'b1;
  logic powerup_kick;
  logic powerup_fast;
  logic powerup_ready;

  readyref_sequencer powerup (
    .CLK   (powerup_clk),
    .EN    (1'b1),
    .PGOOD (powerup_pgood),
    .KICK  (powerup_kick),
    .FAST  (powerup_fast),
    .READY (powerup_ready)
  );

  function automatic void expect_powerup(string when);
    if (powerup_ready || !powerup_kick || !powerup_fast)
      fail_in("ready_powerup", $sformatf("KICK %b FAST %b READY %b with PGOOD low %s, expected 1 1 0",
                                         powerup_kick, powerup_fast, powerup_ready, when));
  endfunction

  initial begin
    powerup.reset_sync = 1'b1;
    powerup.reset_n    = 1'b1;
    powerup.kick_done  = 1'b1;
    powerup.fast_done  = 1'b1;
    powerup.ready_reg  = 1'b1;
    #1ps;
    powerup_pgood = 1'b0;

    // Clock stopped
    #1ps;
    expect_powerup("1 ps after it fell, clock stopped");
    #10000.0;
    expect_powerup("10 us after it fell, clock stopped");

    // Clock running
    repeat (3) begin
      #(PERIOD_NS / 2.0) powerup_clk = 1'b1;
      #(PERIOD_NS / 2.0) powerup_clk = 1'b0;
    end
    expect_powerup("three clocks after the clock started");
  end

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  // Tables
  int  midway_edges[8]      = '{0, 1, 2, 4, 5, 8, 12, 13};
  real glitch_startups[2]   = '{STARTUP_NS, 1.0};
  real glitch_phases[3]     = '{25.0, 475.0, 775.0};
  real high_widths[7]       = '{1.0, 10.0, 100.0, 300.0, 600.0, 900.0, 990.0};
  real low_widths[5]        = '{1.0, 10.0, 100.0, 500.0, 990.0};
  int  early_edges[6]       = '{1, 2, 3, 6, 11, 12};
  real early_dips[3][2]     = '{'{200.0, 300.0}, '{700.0, 600.0}, '{300.0, 4000.0}};
  real runts[5][2]          = '{'{200.0, 300.0}, '{700.0, 600.0}, '{990.0, 20.0},
                                '{25.0, 950.0}, '{500.0, 999.0}};
  real fall_starts[3]       = '{100.0, 500.0, 900.0};

  initial begin
    real en_rise_ns;

    // Supply ramp of 1 ms with EN tied high
    case_name = "supply_ramp";
    after_edge(37.0);
    fork
      ramp_supply(0.0, VDD_NOMINAL, 1.0e6);
      expect_wake(0.0, 1'b0);
    join
    if (!READY) fail("READY low at the end of the ramp");

    // EN raised and lowered at every phase of the clock
    case_name = "wake_phase";
    for (int phase = 0; phase < PHASES; phase++) begin
      wake(25.0 + 50.0 * phase);
      repeat (2) @(posedge CLK);
      after_edge(25.0 + 50.0 * ((phase * 7) % PHASES));
      EN = 1'b0;
      #3000.0;
    end

    // Slowest start-up of the crossings
    case_name  = "slow_startup";
    startup_ns = STARTUP_SLOW_NS;
    for (int phase = 0; phase < 5; phase++) wake(125.0 + 200.0 * phase);
    startup_ns = STARTUP_NS;

    // EN low during the start-up and at each stage of the count
    case_name = "en_fall_midway";
    foreach (midway_edges[index]) begin
      EN = 1'b0;
      #5000.0;
      after_edge(75.0);
      EN = 1'b1;
      if (midway_edges[index] == 0) begin
        #700.0;
      end else begin
        wait_release();
        wait_edges(midway_edges[index]);
        #(25.0 + 100.0 * index);
      end
      EN = 1'b0;
      #3000.0;
      after_edge(325.0);
      EN = 1'b1;
      expect_wake($realtime, 1'b1);
    end

    // EN high for less than a clock, also with PGOOD right behind it
    case_name = "en_high_glitch";
    EN = 1'b0;
    #5000.0;
    foreach (glitch_startups[start]) begin
      startup_ns = glitch_startups[start];
      foreach (high_widths[width]) begin
        foreach (glitch_phases[phase]) begin
          automatic int rises = ready_rises;
          after_edge(glitch_phases[phase]);
          EN = 1'b1;
          #(high_widths[width] / 2.0);
          if (!(KICK && FAST))
            fail($sformatf("KICK %b FAST %b inside a %0.0f ns EN glitch", KICK, FAST, high_widths[width]));
          #(high_widths[width] / 2.0);
          EN = 1'b0;
          #3000.0;
          if (ready_rises != rises || READY)
            fail($sformatf("READY rose after a %0.0f ns EN glitch", high_widths[width]));
        end
      end
    end
    startup_ns = STARTUP_NS;

    // EN low for less than a clock, after READY and during the count
    case_name = "en_low_glitch";
    wake(75.0);
    foreach (low_widths[width]) begin
      foreach (glitch_phases[phase]) begin
        after_edge(glitch_phases[phase]);
        EN = 1'b0;
        #(low_widths[width]);
        EN = 1'b1;
        en_rise_ns = $realtime;
        expect_wake(en_rise_ns, 1'b1);
      end
    end
    EN = 1'b0;
    #5000.0;
    after_edge(75.0);
    EN = 1'b1;
    wait_release();
    wait_edges(7);
    #425.0;
    EN = 1'b0;
    #100.0;
    EN = 1'b1;
    en_rise_ns = $realtime;
    expect_wake(en_rise_ns, 1'b1);

    // PGOOD low before READY: no sample, one sample, a long fall
    case_name = "pgood_before_ready";
    foreach (early_edges[index]) begin
      foreach (early_dips[dip]) begin
        EN = 1'b0;
        #3000.0;
        after_edge(75.0);
        EN = 1'b1;
        wait_release();
        wait_edges(early_edges[index]);
        #(early_dips[dip][0]);
        dip_supply(VDD_DIP, early_dips[dip][1]);
        expect_wake(0.0, 1'b0);
      end
    end

    // PGOOD runts after READY, each dropping READY at once
    case_name = "pgood_runt";
    wake(75.0);
    foreach (runts[runt]) begin
      if (!READY) wake(75.0);
      after_edge(runts[runt][0]);
      pgood_drop(VDD_DIP, runts[runt][1]);
      expect_wake(0.0, 1'b0);
    end
    if (!READY) wake(75.0);
    after_edge(700.0);
    pgood_drop(VDD_DIP, 600.0);
    after_edge(700.0);
    pgood_drop(VDD_DIP, 600.0);
    expect_wake(0.0, 1'b0);

    // Longer falls after READY, and a lost supply
    case_name = "pgood_fall";
    foreach (fall_starts[start]) begin
      if (!READY) wake(75.0);
      after_edge(fall_starts[start]);
      pgood_drop(VDD_DIP, 2300.0 - fall_starts[start]);
      expect_wake(0.0, 1'b0);
    end
    if (!READY) wake(75.0);
    after_edge(400.0);
    pgood_drop(VDD_DIP, 10000.0);
    expect_wake(0.0, 1'b0);
    if (!READY) wake(75.0);
    after_edge(400.0);
    pgood_drop(0.0, 20000.0);
    expect_wake(0.0, 1'b0);

    // Random EN steps and supply dips
    case_name = "random";
    for (int event_index = 0; event_index < RANDOM_EVENTS; event_index++) begin
      automatic int unsigned choice = next_random(4);
      repeat (next_random(16)) @(posedge CLK);
      after_edge(5.0 + 10.0 * next_random(99));
      case (choice)
        0: EN = ~EN;
        1: dip_supply(VDD_DIP, 10.0 + 10.0 * next_random(300));
        2: dip_supply(0.0, 1000.0 * (1 + next_random(20)));
        default: #(1000.0 * (1 + next_random(20)));
      endcase
    end
    EN = 1'b1;
    VDD = VDD_NOMINAL;
    #20000.0;
    if (!READY) fail("READY low 20 us after the random events");

    $display("worst VREF error at READY %0.3f %%, longest EN to READY %0.2f us",
             100.0 * worst_error, longest_wake / 1000.0);
    $display("failures = %0d", failures);
    $display("known_misses = %0d", known_misses);
    $finish;
  end

  // Watchdog
  initial begin
    #100.0e6;
    fail("the run did not end");
    $display("failures = %0d", failures);
    $display("known_misses = %0d", known_misses);
    $finish;
  end

endmodule
