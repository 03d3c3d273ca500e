// ------------------------------------------------------------------
// domira_sequencer_tb.sv : self-checking sequencer bench on the model
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module domira_sequencer_tb;

  localparam real CLOCK_NS     = 31.25;
  localparam int  SYNC_CLOCKS  = 2;
  localparam int  COUNT_CLOCKS = 16;
  localparam int  READY_CLOCKS = SYNC_CLOCKS + COUNT_CLOCKS;

  real  vdd;
  real  rf_out;
  real  idd;
  logic enable;
  logic clock;
  logic ready;

  domira_model model (
    .VDD    (vdd),
    .RF_IN  (0.0),
    .RF_OUT (rf_out),
    .EN     (enable),
    .CLK    (clock),
    .READY  (ready),
    .IDD    (idd)
  );

  wire bypass      = model.sequencer.BYPASS;
  wire gated_clock = model.sequencer.gated_clock;
  wire clear_n     = enable & model.POWER_GOOD;
  wire both_high   = bypass & ready;

  // ------------------------------------------------------------------
  // Clock, stopped low on request
  // ------------------------------------------------------------------

  logic clock_running = 1'b1;

  initial begin
    clock = 1'b0;
    #(CLOCK_NS / 4.0);
    forever begin
      clock = clock_running;
      #(CLOCK_NS / 2.0);
      clock = 1'b0;
      #(CLOCK_NS / 2.0);
    end
  end

  // ------------------------------------------------------------------
  // Failures
  // ------------------------------------------------------------------

  integer failures = 0;

  task automatic fail(input string message);
    failures++;
    $display("sequencer_tb: fail at %0.3f ns: %s", $realtime, message);
  endtask

  // ------------------------------------------------------------------
  // Clock counts since the clear was released
  // ------------------------------------------------------------------

  // clock_edges counts CLK edges that the gate should pass, as a
  // reference that does not rely on the gate itself.
  integer clock_edges = 0;
  integer gated_edges = 0;
  logic   ready_held  = 1'b0;
  real    bypass_fell_at = -1.0;
  real    ready_rose_at  = -1.0;

  always @(clear_n) begin
    clock_edges = 0;
    gated_edges = 0;
    ready_held  = 1'b0;
  end

  always @(posedge clock)
    if (clear_n === 1'b1 && ready === 1'b0)
      clock_edges++;

  always @(posedge gated_clock) begin
    gated_edges++;
    if (clear_n !== 1'b1)
      fail("the gated clock pulses within the clear");
    if (ready_held)
      fail("the gated clock pulses after READY");
  end

  // ------------------------------------------------------------------
  // Checks on BYPASS and READY
  // ------------------------------------------------------------------

  always @(negedge bypass)
    bypass_fell_at = $realtime;

  always @(posedge ready) begin
    ready_rose_at = $realtime;
    if (clear_n !== 1'b1)
      fail("READY rises within the clear");
    if (gated_edges != READY_CLOCKS)
      fail($sformatf("READY rises after %0d gated clocks, not %0d", gated_edges, READY_CLOCKS));
    if (clock_edges != READY_CLOCKS)
      fail($sformatf("READY rises after %0d enabled CLK edges, not %0d", clock_edges, READY_CLOCKS));
    #0.001;
    if (bypass !== 1'b0 || bypass_fell_at != ready_rose_at)
      fail("BYPASS does not fall on the edge that raises READY");
    ready_held = 1'b1;
  end

  // A clear sets BYPASS before it clears READY in the same time step, so
  // the overlap is judged 1 ps later.
  always @(posedge both_high) begin
    #0.001;
    if (both_high === 1'b1)
      fail("BYPASS and READY are both high");
  end

  always @(ready or bypass)
    if (ready_held && clear_n === 1'b1)
      fail("BYPASS or READY toggles after READY");

  always @(negedge clear_n) begin
    #1.0;
    if (clear_n === 1'b0 && (ready !== 1'b0 || bypass !== 1'b1))
      fail($sformatf("within the clear READY = %b and BYPASS = %b", ready, bypass));
  end

  always @(gated_edges)
    if (gated_edges > READY_CLOCKS)
      fail($sformatf("no READY after %0d gated clocks", gated_edges));

  always @(ready or bypass)
    if ($realtime > 0 && (ready === 1'bx || ready === 1'bz || bypass === 1'bx || bypass === 1'bz))
      fail("BYPASS or READY is unknown");

  // ------------------------------------------------------------------
  // Expected states
  // ------------------------------------------------------------------

  task automatic expect_ready(input string phase);
    if (ready !== 1'b1 || bypass !== 1'b0)
      fail($sformatf("%s: READY = %b and BYPASS = %b, expected 1 and 0", phase, ready, bypass));
  endtask

  task automatic expect_bypass(input string phase);
    if (ready !== 1'b0 || bypass !== 1'b1)
      fail($sformatf("%s: READY = %b and BYPASS = %b, expected 0 and 1", phase, ready, bypass));
  endtask

  task automatic power_down(input real hold_ns);
    enable = 1'b0;
    #(hold_ns);
    expect_bypass("power-down");
  endtask

  // ------------------------------------------------------------------
  // Sequences
  // ------------------------------------------------------------------

  real offsets[6] = '{-0.9, -0.5, -0.1, 0.1, 0.5, 0.9};
  real bias_delay;

  initial begin
    vdd        = 1.8;
    enable     = 1'b0;
    bias_delay = model.BIAS_DELAY_NS;
    #300.0;
    expect_bypass("before the first enable");

    // normal wake-up
    enable = 1'b1;
    #1200.0;
    expect_ready("normal wake-up");

    // EN low after READY, then a new wake-up
    power_down(200.0);
    enable = 1'b1;
    #1200.0;
    expect_ready("wake-up after EN low after READY");

    // EN low during the bypass
    power_down(200.0);
    enable = 1'b1;
    wait (gated_edges == 10);
    #5.0;
    enable = 1'b0;
    #100.0;
    expect_bypass("EN low during the bypass");
    enable = 1'b1;
    #1200.0;
    expect_ready("wake-up after EN low during the bypass");

    // clear released and EN falling within 1 ns of a CLK edge
    foreach (offsets[k]) begin
      power_down(200.0);
      @(posedge clock);
      #(4.0 * CLOCK_NS + offsets[k] - bias_delay + CLOCK_NS * $ceil(bias_delay / CLOCK_NS));
      enable = 1'b1;
      #1200.0;
      expect_ready($sformatf("clear released %.1f ns from a CLK edge", offsets[k]));

      power_down(200.0);
      enable = 1'b1;
      wait (gated_edges == 8);
      @(posedge clock);
      #(CLOCK_NS + offsets[k]);
      enable = 1'b0;
      #100.0;
      expect_bypass($sformatf("EN fell %.1f ns from a CLK edge", offsets[k]));
    end

    // clock stopped during the count
    enable = 1'b1;
    wait (gated_edges == 6);
    #5.0;
    clock_running = 1'b0;
    #1000.0;
    expect_bypass("clock stopped during the count");
    clock_running = 1'b1;
    #1200.0;
    expect_ready("clock restarted during the count");

    // clock stopped through the enable
    power_down(200.0);
    clock_running = 1'b0;
    enable = 1'b1;
    #1000.0;
    expect_bypass("EN high with the clock stopped");
    clock_running = 1'b1;
    #1200.0;
    expect_ready("clock started after EN");

    // power-on with EN high, so POWER_GOOD rises late
    vdd = 0.0;
    #200.0;
    expect_bypass("supply off with EN high");
    for (int step = 1; step <= 100; step++) begin
      vdd = 1.8 * step / 100.0;
      #20.0;
    end
    #1200.0;
    expect_ready("power-on with EN high");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
