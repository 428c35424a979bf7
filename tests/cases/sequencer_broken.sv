// =============================================================================
// sequencer_broken.sv  sequencer source that fails to compile
// =============================================================================

module readyref_sequencer (
  input  logic CLK,
  input  logic EN,
  input  logic PGOOD,
  output logic KICK,
  output logic FAST,
  output logic READY
);

  assign KICK  = EN
  assign FAST  = EN;
  assign READY = 1'b0;

endmodule
