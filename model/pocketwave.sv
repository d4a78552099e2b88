`timescale 1ps / 1fs

// Timed real-number model of the pocketwave traveling-wave amplifier.
// RFIN is the incident wave at the input and RFOUT the voltage across a 50 ohm load, so their
// ratio at 10 GHz is S21. The signal passes a two-pole low-pass at a fixed time step, the range's
// gain and a tanh limit. A RANGE edge moves gain and limit with the bias generator's first-order
// settling, and the output waits an enable delay after EN once VCC, VDDL and IREF are present.
module pocketwave #(
  // defaults: the model bench's block runs at tt
  parameter real GAIN_HI_DB = 12.218,
  parameter real GAIN_LO_DB = 4.522,
  parameter real POLE_BASE_GHZ = 70.91,
  parameter real POLE_COLL_GHZ = 63.41,
  parameter real LIMIT_HI_V = 0.868,
  parameter real LIMIT_LO_V = 0.774,
  parameter real TAU_DOWN_NS = 154.5,
  parameter real TAU_UP_NS = 157.7,
  parameter real ENABLE_DELAY_NS = 850.0,
  parameter real STEP_PS = 2.0,
  parameter real VCC_MIN_V = 2.7,
  parameter real VDDL_MIN_V = 0.9,
  parameter real IREF_MIN_A = 50e-6
) (
  input  real  RFIN,
  output real  RFOUT,
  input  logic EN,
  input  logic RANGE,
  input  real  IREF,
  input  real  VCC,
  input  real  VDDL,
  input  real  GND
);

  localparam real PI = 3.141592653589793;

  // one-pole sections matched at the step: a = 1 - exp(-2 pi f dt)
  localparam real ALPHA_BASE = 1.0 - $exp(-2.0 * PI * POLE_BASE_GHZ * 1e9 * STEP_PS * 1e-12);
  localparam real ALPHA_COLL = 1.0 - $exp(-2.0 * PI * POLE_COLL_GHZ * 1e9 * STEP_PS * 1e-12);

  // range weight per step: b = 1 - exp(-dt / tau)
  localparam real BETA_DOWN = 1.0 - $exp(-STEP_PS * 1e-3 / TAU_DOWN_NS);
  localparam real BETA_UP = 1.0 - $exp(-STEP_PS * 1e-3 / TAU_UP_NS);

  localparam real GAIN_HI = 10.0 ** (GAIN_HI_DB / 20.0);
  localparam real GAIN_LO = 10.0 ** (GAIN_LO_DB / 20.0);
  localparam integer DELAY_STEPS = integer'(ENABLE_DELAY_NS * 1e3 / STEP_PS);

  // model clock
  logic tick = 1'b0;
  always #(STEP_PS / 2.0) tick = ~tick;

  // supplies, reference and pins
  logic powered, enabled;
  assign powered = (VCC - GND >= VCC_MIN_V) && (VDDL - GND >= VDDL_MIN_V) && (IREF >= IREF_MIN_A);
  assign enabled = powered && (EN === 1'b1);

  integer on_steps = 0;
  real weight = 1.0;
  real target = 1.0;
  real stage_base = 0.0;
  real stage_coll = 0.0;
  real gain = GAIN_HI;
  real limit = LIMIT_HI_V;
  real sample = 0.0;

  initial RFOUT = 0.0;

  always @(posedge tick) begin
    // An unknown RANGE keeps the last target, and a NaN input counts as no signal.
    if (RANGE === 1'b1) target = 1.0;
    else if (RANGE === 1'b0) target = 0.0;
    sample = (RFIN == RFIN) ? RFIN : 0.0;

    if (!enabled) begin
      on_steps = 0;
      weight = target;
      gain = GAIN_LO + weight * (GAIN_HI - GAIN_LO);
      limit = LIMIT_LO_V + weight * (LIMIT_HI_V - LIMIT_LO_V);
      stage_base = 0.0;
      stage_coll = 0.0;
      RFOUT = 0.0;
    end else begin
      if (on_steps < DELAY_STEPS) on_steps = on_steps + 1;

      if (weight != target) begin
        weight = weight + ((target > weight) ? BETA_UP : BETA_DOWN) * (target - weight);
        gain = GAIN_LO + weight * (GAIN_HI - GAIN_LO);
        limit = LIMIT_LO_V + weight * (LIMIT_HI_V - LIMIT_LO_V);
      end

      stage_base = stage_base + ALPHA_BASE * (sample - stage_base);
      stage_coll = stage_coll + ALPHA_COLL * (stage_base - stage_coll);

      // soft compression: y = L tanh(g x / L)
      RFOUT = (on_steps < DELAY_STEPS) ? 0.0 : limit * $tanh(gain * stage_coll / limit);
    end
  end

endmodule
