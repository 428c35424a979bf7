// =============================================================================
// readyref_sequencer.sv  wake-up sequencer for the reference
// =============================================================================

module readyref_sequencer #(
  parameter int KICK_COUNT  = 3,
  parameter int FAST_COUNT  = 9,
  parameter int READY_COUNT = 10
) (
  input  logic CLK,
  input  logic EN,
  input  logic PGOOD,
  output logic KICK,
  output logic FAST,
  output logic READY
);

  localparam int WIDTH = $clog2(READY_COUNT + 1);

  localparam logic [WIDTH-1:0] KICK_LAST  = WIDTH'(KICK_COUNT - 1);
  localparam logic [WIDTH-1:0] FAST_LAST  = WIDTH'(FAST_COUNT - 1);
  localparam logic [WIDTH-1:0] READY_LAST = WIDTH'(READY_COUNT - 1);
  localparam logic [WIDTH-1:0] COUNT_END  = WIDTH'(READY_COUNT);

  logic             raw_reset_n;
  logic             reset_sync;
  logic             reset_n;
  logic [WIDTH-1:0] count;
  logic             kick_done;
  logic             fast_done;
  logic             ready_reg;

  // Reset synchroniser
  // A low EN or PGOOD clears every flop at once, with no clock, and the
  // release waits for two edges. PGOOD is low from power-up, so a flop that
  // powers up set is cleared before the clock runs. Any low PGOOD, however
  // short, drops READY and restarts the count.
  assign raw_reset_n = EN & PGOOD;

  always_ff @(posedge CLK or negedge raw_reset_n)
    if (!raw_reset_n) begin
      reset_sync <= 1'b0;
      reset_n    <= 1'b0;
    end else begin
      reset_sync <= 1'b1;
      reset_n    <= reset_sync;
    end

  // Wake-up counter
  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      count     <= '0;
      kick_done <= 1'b0;
      fast_done <= 1'b0;
      ready_reg <= 1'b0;
    end else begin
      if (count != COUNT_END)  count     <= count + 1'b1;
      if (count == KICK_LAST)  kick_done <= 1'b1;
      if (count == FAST_LAST)  fast_done <= 1'b1;
      if (count == READY_LAST) ready_reg <= 1'b1;
    end

  // Outputs
  // KICK and FAST follow EN without a clock, so the start-up acts
  // before the synchroniser has released.
  assign KICK  = EN & ~kick_done;
  assign FAST  = EN & ~fast_done;
  assign READY = ready_reg;

endmodule

// Co-simulation wrapper
// The d_cosim shim maps ports in the order that Verilator emits them, which
// can differ from the source, so the wrapper has one vector each way.
module readyref_sequencer_cosim (
  input  logic [2:0] IN,    // {PGOOD, EN, CLK}
  output logic [2:0] OUT    // {READY, FAST, KICK}
);

  readyref_sequencer core (
    .CLK   (IN[0]),
    .EN    (IN[1]),
    .PGOOD (IN[2]),
    .KICK  (OUT[0]),
    .FAST  (OUT[1]),
    .READY (OUT[2])
  );

endmodule
