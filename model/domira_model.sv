// ------------------------------------------------------------------
// domira_model.sv : timed real-number model of the amplifier
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module domira_model #(
  parameter real GAIN_DB        = 12.90,
  parameter real NF_DB          = 2.18,
  parameter real P1DB_IN_DBM    = -8.2,
  parameter real IDD_ON_A       = 5.2e-3,
  parameter real IDD_OFF_A      = 0.02e-6,
  parameter real BIAS_DELAY_NS  = 100.0,
  parameter real SETTLE_TAU_NS  = 60.0,
  parameter real RESONANCE_GHZ  = 2.41,
  parameter real RESONANCE_Q    = 2.57,
  parameter real SOFT_LIMIT     = 1.70,
  parameter real CLIP_LIMIT     = 1.30,
  parameter real SUPPLY_MIN_V   = 1.2,
  parameter real BYPASS_LOSS_DB = 13.0,
  parameter real UPDATE_NS      = 1.0
) (
  input  real  VDD,
  input  real  RF_IN,
  output real  RF_OUT,
  input  logic EN,
  input  logic CLK,
  output logic READY,
  output real  IDD
);

  // ------------------------------------------------------------------
  // Signal path
  // ------------------------------------------------------------------

  // RF_IN is the voltage across the matched 50 ohm input and RF_OUT the
  // voltage across the 50 ohm load, so the small-signal voltage gain is
  // |S21| and the available input power is RF_IN_peak^2 / (2 Rs).
  //
  //   v      = g(t) RF_IN,  g(t) = |S21| sqrt(s(t)) b(t)
  //   w      = clip(VSOFT tanh(v / VSOFT))
  //   clip   = x / (1 + |x / VCLIP|^(2 CLIP_SHARPNESS))^(1 / (2 CLIP_SHARPNESS))
  //   RF_OUT = w filtered by a resonance at RESONANCE_GHZ of RESONANCE_Q,
  //            scaled to unity at 2.44 GHz
  //
  // VSOFT and VCLIP are SOFT_LIMIT and CLIP_LIMIT times the linear output
  // amplitude at the input 1 dB point, A1dB |S21|.
  //
  // NF_DB travels with the model as a parameter and no noise is added to
  // RF_OUT, so every record is deterministic.
  localparam real SOURCE_OHM     = 50.0;
  localparam real CENTRE_GHZ     = 2.44;
  localparam real CLIP_SHARPNESS = 2.0;
  localparam real PI             = 3.14159265358979;
  localparam real GAIN           = 10.0 ** (GAIN_DB / 20.0);
  localparam real A1DB           = $sqrt(2.0 * SOURCE_OHM * 1.0e-3 * 10.0 ** (P1DB_IN_DBM / 10.0));
  localparam real VSOFT          = SOFT_LIMIT * GAIN * A1DB;
  localparam real VCLIP          = CLIP_LIMIT * GAIN * A1DB;

  // The closed bypass joins X to the VB decoupling MIM, about 6.5 ohm at
  // 2.44 GHz, which against the 50 ohm source costs about 13 dB at X.
  // The loss is an estimate and is not fitted.
  localparam real BYPASS_GAIN = 10.0 ** (-BYPASS_LOSS_DB / 20.0);

  // resonance, time in ns
  localparam real OMEGA  = 2.0 * PI * RESONANCE_GHZ;
  localparam real DECAY  = OMEGA / (2.0 * RESONANCE_Q);
  localparam real RING   = OMEGA * $sqrt(1.0 - 1.0 / (4.0 * RESONANCE_Q * RESONANCE_Q));
  localparam real DETUNE = CENTRE_GHZ / RESONANCE_GHZ - RESONANCE_GHZ / CENTRE_GHZ;
  localparam real NORM   = $sqrt(1.0 + RESONANCE_Q * RESONANCE_Q * DETUNE * DETUNE);

  initial
    if (RESONANCE_Q <= 0.5 || RESONANCE_GHZ <= 0.0 || SOFT_LIMIT <= 0.0 || CLIP_LIMIT <= 0.0) begin
      $display("domira_model: RESONANCE_Q must exceed 0.5 and the other shape parameters be positive");
      $fatal(1);
    end

  // ------------------------------------------------------------------
  // Bias start-up and power good
  // ------------------------------------------------------------------

  logic supply_on;
  logic bias_on;
  logic POWER_GOOD;
  real  power_good_at;

  assign supply_on = (VDD >= SUPPLY_MIN_V);
  assign bias_on   = EN & supply_on;

  initial POWER_GOOD = 1'b0;

  always begin : start_up
    POWER_GOOD = 1'b0;
    wait (bias_on === 1'b1);
    #(BIAS_DELAY_NS);
    power_good_at = $realtime;
    POWER_GOOD    = 1'b1;
    wait (bias_on !== 1'b1);
  end

  // A fall of EN or the supply restarts the delay at once.
  always @(negedge bias_on) disable start_up;

  // ------------------------------------------------------------------
  // Sequencer
  // ------------------------------------------------------------------

  logic bypass;

  domira_sequencer sequencer (
    .CLK        (CLK),
    .EN         (EN),
    .POWER_GOOD (POWER_GOOD),
    .BYPASS     (bypass),
    .READY      (READY)
  );

  // ------------------------------------------------------------------
  // Supply current and gain
  // ------------------------------------------------------------------

  //   IDD = IDD_OFF + (IDD_ON - IDD_OFF) s(t)
  //   s   = 1 - exp(-(t - t_pg) / SETTLE_TAU_NS) after POWER_GOOD, else 0
  real  settled;
  real  gain;
  logic tick = 1'b0;

  always @(POWER_GOOD or supply_on or bypass or tick) begin
    if (!supply_on)
      settled = 0.0;
    else if (POWER_GOOD)
      settled = 1.0 - $exp(-($realtime - power_good_at) / SETTLE_TAU_NS);
    else
      settled = 0.0;

    IDD  = supply_on ? IDD_OFF_A + (IDD_ON_A - IDD_OFF_A) * settled : 0.0;
    gain = GAIN * $sqrt(settled) * (bypass ? BYPASS_GAIN : 1.0);
  end

  // The bias is updated on a fixed tick while it settles, and the tick
  // stops once it is within 1e-6 of final to keep long records fast.
  always begin
    #(UPDATE_NS);
    if (POWER_GOOD && settled < 1.0 - 1.0e-6)
      tick = ~tick;
  end

  // ------------------------------------------------------------------
  // Compression and resonance
  // ------------------------------------------------------------------

  function automatic real limited(input real drive);
    real rounded;
    rounded = VSOFT * $tanh(drive / VSOFT);
    return rounded / ((1.0 + (($abs(rounded) / VCLIP) ** (2.0 * CLIP_SHARPNESS)))
                      ** (1.0 / (2.0 * CLIP_SHARPNESS)));
  endfunction

  // The resonator is stepped exactly over each interval with its input held
  // at the last value, which is what an event-driven RF_IN is. A held tone
  // loses sinc(pi f T) of its fundamental, 0.009 dB at 40 samples a cycle.
  real held     = 0.0;
  real position = 0.0;
  real velocity = 0.0;
  real last_ns  = 0.0;

  always @(RF_IN or gain) begin : resonance
    real step, fade, c, s, next_position, next_velocity;
    step = $realtime - last_ns;
    if (step > 0.0) begin
      fade = $exp(-DECAY * step);
      c    = $cos(RING * step);
      s    = $sin(RING * step);
      next_position = fade * ((c + DECAY / RING * s) * position + s / RING * velocity)
                      + held * (1.0 - fade * (c + DECAY / RING * s)) / (OMEGA * OMEGA);
      next_velocity = fade * (-OMEGA * OMEGA / RING * s * position + (c - DECAY / RING * s) * velocity)
                      + held * fade * s / RING;
      position = next_position;
      velocity = next_velocity;
      last_ns  = $realtime;
    end
    held   = limited(gain * RF_IN);
    RF_OUT = NORM * 2.0 * DECAY * velocity;
  end

endmodule
