// ------------------------------------------------------------------
// domira_model_tb.sv : model runs for the model bench and records
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module domira_model_tb #(
  parameter real GAIN_DB       = 12.90,
  parameter real NF_DB         = 2.18,
  parameter real P1DB_IN_DBM   = -8.2,
  parameter real IDD_ON_A      = 5.2e-3,
  parameter real IDD_OFF_A     = 0.02e-6,
  parameter real BIAS_DELAY_NS = 100.0,
  parameter real SETTLE_TAU_NS = 60.0,
  parameter real RESONANCE_GHZ = 2.41,
  parameter real RESONANCE_Q   = 2.57,
  parameter real SOFT_LIMIT    = 1.70,
  parameter real CLIP_LIMIT    = 1.30
);

  localparam real CLOCK_NS      = 31.25;
  localparam real EDGE_NS       = 0.2;
  localparam real SOURCE_OHM    = 50.0;
  localparam real PI            = 3.14159265358979;

  // 40 samples a cycle, rounded to the 1 ps grid
  localparam real STEP_NS       = 0.010;

  real  vdd;
  real  rf_in;
  real  rf_out;
  real  idd;
  logic enable;
  logic clock;
  logic ready;

  domira_model #(
    .GAIN_DB       (GAIN_DB),
    .NF_DB         (NF_DB),
    .P1DB_IN_DBM   (P1DB_IN_DBM),
    .IDD_ON_A      (IDD_ON_A),
    .IDD_OFF_A     (IDD_OFF_A),
    .BIAS_DELAY_NS (BIAS_DELAY_NS),
    .SETTLE_TAU_NS (SETTLE_TAU_NS),
    .RESONANCE_GHZ (RESONANCE_GHZ),
    .RESONANCE_Q   (RESONANCE_Q),
    .SOFT_LIMIT    (SOFT_LIMIT),
    .CLIP_LIMIT    (CLIP_LIMIT)
  ) model (
    .VDD    (vdd),
    .RF_IN  (rf_in),
    .RF_OUT (rf_out),
    .EN     (enable),
    .CLK    (clock),
    .READY  (ready),
    .IDD    (idd)
  );

  // ------------------------------------------------------------------
  // Clock and tone
  // ------------------------------------------------------------------

  initial begin
    clock = 1'b0;
    #(CLOCK_NS / 4.0);
    forever begin
      clock = 1'b1;
      #(CLOCK_NS / 2.0);
      clock = 1'b0;
      #(CLOCK_NS / 2.0);
    end
  end

  real tone_amplitude = 0.0;
  real tone_from_ns   = 0.0;
  real tone_ghz       = 2.44;

  always begin
    #(STEP_NS);
    if ($realtime >= tone_from_ns)
      rf_in = tone_amplitude * $sin(2.0 * PI * tone_ghz * ($realtime - tone_from_ns));
    else
      rf_in = 0.0;
  end

  function automatic real amplitude_for(input real level_dbm);
    return $sqrt(2.0 * SOURCE_OHM * 1.0e-3 * 10.0 ** (level_dbm / 10.0));
  endfunction

  // ------------------------------------------------------------------
  // Recording
  // ------------------------------------------------------------------

  integer out_file;
  logic   recording = 1'b0;
  real    level_now = 0.0;

  always @(rf_in)
    if (recording)
      $fdisplay(out_file, "%.3f %.6g %.9g %.9g", $realtime, level_now, rf_in, rf_out);

  integer trace_file = 0;

  always begin
    #1.0;
    if (trace_file != 0)
      $fdisplay(trace_file, "%.3f %.9g", $realtime, idd);
  end

  // ------------------------------------------------------------------
  // Runs
  // ------------------------------------------------------------------

  string mode;
  string out_name;
  string trace_name;
  real   start_dbm;
  real   stop_dbm;
  real   step_db;
  real   enable_at;
  real   period_ns;
  real   duty;
  real   span_ns;
  real   settle_cycles;
  real   record_cycles;
  real   ready_at;
  real   power_good_at;
  real   held_ns;
  real   low_ns;
  real   again_at;

  always @(posedge ready)            ready_at      = $realtime;
  always @(posedge model.POWER_GOOD) power_good_at = $realtime;

  initial begin
    if (!$value$plusargs("mode=%s", mode) || !$value$plusargs("out=%s", out_name)) begin
      $display("model_tb: +mode and +out are required");
      $fatal(1);
    end
    if (!$value$plusargs("vdd=%f", vdd))
      vdd = 1.8;
    out_file = $fopen(out_name, "w");
    if (out_file == 0) begin
      $display("model_tb: cannot write %s", out_name);
      $fatal(1);
    end

    enable   = 1'b0;
    rf_in    = 0.0;
    ready_at = -1.0;
    power_good_at = -1.0;

    // cold wake-up and re-enable, as model/domira_wake.sp
    // Icarus cannot case on a string, so the modes are an if chain.
    if (mode == "wake") begin
      enable_at = 200.0 + EDGE_NS / 2.0;
      held_ns   = 2000.0;
      low_ns    = 100.0;
      again_at  = enable_at + held_ns + low_ns;
      if ($value$plusargs("trace=%s", trace_name))
        trace_file = $fopen(trace_name, "w");
      #(enable_at);
      enable = 1'b1;
      #(held_ns);
      $display("ready_ns = %.3f", ready_at - enable_at);
      $display("power_good_ns = %.3f", power_good_at - enable_at);
      enable = 1'b0;
      #(low_ns);
      enable = 1'b1;
      #(held_ns);
      $display("ready_again_ns = %.3f", ready_at - again_at);
      $display("power_good_again_ns = %.3f", power_good_at - again_at);
      $display("enable_ns = %.3f", enable_at);
      $display("disable_ns = %.3f", enable_at + held_ns);
      $display("again_ns = %.3f", again_at);
    end

    // stepped tone on a settled amplifier, the first settle_cycles of each
    // level dropped and the next record_cycles kept
    else if (mode == "sweep") begin
      if (!$value$plusargs("start=%f", start_dbm) || !$value$plusargs("stop=%f", stop_dbm)
          || !$value$plusargs("step=%f", step_db) || step_db <= 0.0) begin
        $display("model_tb: sweep needs +start, +stop and a positive +step");
        $fatal(1);
      end
      if (!$value$plusargs("frequency=%f", tone_ghz))
        tone_ghz = 2.44;
      if (!$value$plusargs("settle=%f", settle_cycles))
        settle_cycles = 16.0;
      if (!$value$plusargs("cycles=%f", record_cycles))
        record_cycles = 16.0;
      enable = 1'b1;
      #2000.0;
      if (ready !== 1'b1) begin
        $display("model_tb: READY is not high 2 us after EN");
        $fatal(1);
      end
      for (level_now = start_dbm; level_now <= stop_dbm + 1.0e-9; level_now += step_db) begin
        tone_amplitude = amplitude_for(level_now);
        #(settle_cycles / tone_ghz);
        recording = 1'b1;
        #(record_cycles / tone_ghz);
        recording = 1'b0;
      end
    end

    // duty-cycled EN, supply current and flags every 10 ns
    else if (mode == "duty") begin
      if (!$value$plusargs("period=%f", period_ns) || !$value$plusargs("duty=%f", duty)
          || !$value$plusargs("span=%f", span_ns)) begin
        $display("model_tb: duty needs +period, +duty and +span");
        $fatal(1);
      end
      fork
        forever begin
          #(period_ns * (1.0 - duty));
          enable = 1'b1;
          #(period_ns * duty);
          enable = 1'b0;
        end
        // Samples fall midway between the 10 ns steps of EN, so no sample
        // sees EN fall before the clear has reached READY.
        begin
          #5.0;
          forever begin
            #10.0;
            $fdisplay(out_file, "%.3f %0d %0d %0d %0d %.9g", $realtime, enable,
                      model.POWER_GOOD, model.sequencer.BYPASS, ready, idd);
          end
        end
        #(span_ns);
      join_any
      disable fork;
    end

    else begin
      $display("model_tb: unknown mode %s", mode);
      $fatal(1);
    end

    $display("nf_db = %.4f", model.NF_DB);
    $display("idd_on_ma = %.6g", IDD_ON_A * 1.0e3);
    $fclose(out_file);
    if (trace_file != 0)
      $fclose(trace_file);
    $finish;
  end

endmodule
