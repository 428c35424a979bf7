// =============================================================================
// sequencer_ready_gated.sv  sequencer whose READY leaves through a gate
// =============================================================================

module readyref_sequencer (
  input  logic CLK,
  input  logic EN,
  input  logic PGOOD,
  output logic KICK,
  output logic FAST,
  output logic READY
);

  logic ready_reg;

  always_ff @(posedge CLK or negedge EN)
    if (!EN) ready_reg <= 1'b0;
    else     ready_reg <= 1'b1;

  assign KICK  = EN & ~ready_reg;
  assign FAST  = EN & ~ready_reg;
  assign READY = ready_reg & PGOOD;

endmodule
