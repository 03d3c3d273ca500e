// ------------------------------------------------------------------
// domira_sequencer.sv : wake-up sequencer for bypass and ready
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module domira_sequencer #(
  parameter int BYPASS_CYCLES = 16
) (
  input  logic CLK,
  input  logic EN,
  output logic BYPASS,
  output logic READY
);

  localparam int COUNT_WIDTH = (BYPASS_CYCLES > 1) ? $clog2(BYPASS_CYCLES) : 1;

  logic                   enable_latched;
  logic                   gated_clock;
  logic                   clear_n;
  logic [1:0]             enable_sync;
  logic [COUNT_WIDTH-1:0] count;

  // Clock gate
  // The latch is open while CLK is low, so EN can only change the gated
  // clock between its pulses. This maps to the kit's clock-gate cell.
  always_latch begin
    if (!CLK)
      enable_latched = EN;
  end

  assign gated_clock = CLK & enable_latched;

  // Asynchronous clear
  // always_comb runs once at time zero, after the flops wait on their
  // events, so an EN that is low from the start still clears them in
  // simulation. A plain assign would be settled before they wait.
  always_comb clear_n = EN;

  // Synchroniser, bypass counter and READY
  always_ff @(posedge gated_clock or negedge clear_n) begin
    if (!clear_n) begin
      enable_sync <= '0;
      count       <= '0;
      BYPASS      <= 1'b0;
      READY       <= 1'b0;
    end else begin
      enable_sync <= {enable_sync[0], 1'b1};

      if (enable_sync[1] && !BYPASS && !READY) begin
        BYPASS <= 1'b1;
      end else if (BYPASS) begin
        if (count == COUNT_WIDTH'(BYPASS_CYCLES - 1)) begin
          BYPASS <= 1'b0;
          READY  <= 1'b1;
        end else begin
          count <= count + 1'b1;
        end
      end
    end
  end

endmodule
