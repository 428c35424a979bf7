// =============================================================================
// readyref_reference_model.sv  behavioural reference for the sequencer testbench
// =============================================================================

module readyref_reference_model #(
  parameter real VREF_FINAL  = 0.75,
  parameter real VDD_OFF     = 0.5,      // VREF target zero below this
  parameter real VDD_CORE    = 1.3,      // full VREF and a running bias above this
  parameter real SENSE_RISE  = 1.50,
  parameter real SENSE_FALL  = 1.43,
  parameter real TAU_FAST_NS = 2000.0,
  parameter real TAU_SLOW_NS = 15000.0,
  parameter real TAU_OFF_NS  = 200.0,
  parameter real STEP_NS     = 10.0
) (
  input  logic EN,
  input  logic FAST,
  input  real  VDD,
  input  real  startup_ns,
  output logic PGOOD,
  output real  VREF
);

  logic        powered;
  logic        sense_high;
  logic        sense_low;
  logic        sense = 1'b0;
  logic        started = 1'b0;
  int unsigned attempt = 0;

  initial VREF = 0.0;

  // Supply sense with hysteresis
  assign sense_high = VDD >= SENSE_RISE;
  assign sense_low  = VDD <  SENSE_FALL;

  always @(posedge sense_high) sense = 1'b1;
  always @(posedge sense_low)  sense = 1'b0;

  // Start-up
  // Each rise of the supply condition starts its own timer, and a later fall
  // voids it, so a short drop never leaves a stale timer to raise PGOOD.
  assign powered = EN && VDD >= VDD_CORE;

  always @(posedge powered) begin
    attempt++;
    fork
      automatic int unsigned mine = attempt;
      begin
        #(startup_ns);
        if (mine == attempt && powered) started = 1'b1;
      end
    join_none
  end

  always @(negedge powered) begin
    attempt++;
    started = 1'b0;
  end

  assign PGOOD = started && sense;

  // VREF settling
  // The target follows a low supply below VDD_CORE. TAU_FAST_NS leaves
  // 0.25 % 12 us after EN, as the wake-ups of doc/notes.rst (1.20) read.
  // RF with its 10 pF sets the slow constant, and the power-down pull-down
  // the one with EN low.
  function automatic real vref_target(real supply);
    real fraction;
    fraction = (supply - VDD_OFF) / (VDD_CORE - VDD_OFF);
    if (fraction < 0.0) fraction = 0.0;
    if (fraction > 1.0) fraction = 1.0;
    return VREF_FINAL * fraction;
  endfunction

  always begin
    real target;
    real tau;
    #(STEP_NS);
    target = EN ? vref_target(VDD) : 0.0;
    tau    = !EN ? TAU_OFF_NS : FAST ? TAU_FAST_NS : TAU_SLOW_NS;
    VREF   = target + (VREF - target) * $exp(-STEP_NS / tau);
  end

endmodule
