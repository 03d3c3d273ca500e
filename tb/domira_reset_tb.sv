// ------------------------------------------------------------------
// domira_reset_tb.sv : reset test for unknown outputs
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module domira_reset_tb;

  localparam real CLOCK_NS = 31.25;
  localparam int  CASES    = 4;
  localparam real CHECK_NS = 10.0;
  localparam real RUN_NS   = 3000.0;

  real  vdd     [CASES];
  real  rf_out  [CASES];
  real  idd     [CASES];
  logic enable  [CASES];
  logic ready   [CASES];
  logic clock;

  // ------------------------------------------------------------------
  // One model for each start
  // ------------------------------------------------------------------

  for (genvar k = 0; k < CASES; k++) begin : start
    domira_model model (
      .VDD    (vdd[k]),
      .RF_IN  (0.0),
      .RF_OUT (rf_out[k]),
      .EN     (enable[k]),
      .CLK    (clock),
      .READY  (ready[k]),
      .IDD    (idd[k])
    );
  end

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

  // ------------------------------------------------------------------
  // Starts
  // ------------------------------------------------------------------

  // 0: EN high at time zero on a full supply
  // 1: EN high at time zero while the supply ramps
  // 2: EN low at time zero, raised later
  // 3: EN unknown until the first clock edge, then high
  initial begin
    vdd[0] = 1.8;  enable[0] = 1'b1;
    vdd[1] = 0.0;  enable[1] = 1'b1;
    vdd[2] = 1.8;  enable[2] = 1'b0;
    vdd[3] = 1.8;  enable[3] = 1'bx;
  end

  initial begin
    for (int step = 1; step <= 100; step++) begin
      #10.0;
      vdd[1] = 1.8 * step / 100.0;
    end
  end

  initial begin
    #300.0;
    enable[2] = 1'b1;
  end

  initial begin
    @(posedge clock);
    enable[3] = 1'b1;
  end

  // ------------------------------------------------------------------
  // Checks
  // ------------------------------------------------------------------

  // Every output is read every 10 ns from 1 ns on, and the case with EN
  // unknown is read only once EN is known, since the clear is undefined
  // before it. BYPASS must be the complement of READY at every read.
  integer unknown_outputs = 0;
  integer illegal_outputs = 0;
  integer checks          = 0;

  task automatic check(input int k, input string name, input logic value);
    checks++;
    if (value === 1'bx || value === 1'bz) begin
      unknown_outputs++;
      $display("reset_tb: start %0d, %s unknown at %0.3f ns", k, name, $realtime);
    end
  endtask

  task automatic check_pair(input int k, input logic ready_value, input logic bypass_value);
    if ((ready_value === 1'b0 || ready_value === 1'b1) && bypass_value === ready_value) begin
      illegal_outputs++;
      $display("reset_tb: start %0d, READY = BYPASS = %b at %0.3f ns", k, ready_value, $realtime);
    end
  endtask

  task automatic check_real(input int k, input string name, input real value);
    checks++;
    if (value != value) begin
      unknown_outputs++;
      $display("reset_tb: start %0d, %s is not a number at %0.3f ns", k, name, $realtime);
    end
  endtask

  initial begin
    #1.0;
    while ($realtime < RUN_NS) begin
      check(0, "READY",  start[0].model.READY);
      check(0, "BYPASS", start[0].model.sequencer.BYPASS);
      check_pair(0, start[0].model.READY, start[0].model.sequencer.BYPASS);
      check(1, "READY",  start[1].model.READY);
      check(1, "BYPASS", start[1].model.sequencer.BYPASS);
      check_pair(1, start[1].model.READY, start[1].model.sequencer.BYPASS);
      check(2, "READY",  start[2].model.READY);
      check(2, "BYPASS", start[2].model.sequencer.BYPASS);
      check_pair(2, start[2].model.READY, start[2].model.sequencer.BYPASS);
      if (enable[3] !== 1'bx) begin
        check(3, "READY",  start[3].model.READY);
        check(3, "BYPASS", start[3].model.sequencer.BYPASS);
        check_pair(3, start[3].model.READY, start[3].model.sequencer.BYPASS);
      end
      for (int k = 0; k < CASES; k++) begin
        check_real(k, "RF_OUT", rf_out[k]);
        check_real(k, "IDD", idd[k]);
      end
      #(CHECK_NS);
    end

    $display("reset_tb: %0d checks", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("illegal_outputs = %0d", illegal_outputs);

    // A start that never wakes has not tested its reset, so the run stops.
    for (int k = 0; k < CASES; k++)
      if (ready[k] !== 1'b1)
        $fatal(1, "reset_tb: start %0d, READY = %b at the end, expected 1", k, ready[k]);

    $finish;
  end

endmodule
