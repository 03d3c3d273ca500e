// ------------------------------------------------------------------
// domira_sequencer.sv : wake-up sequencer for bypass and ready
// ------------------------------------------------------------------

`timescale 1ns / 1ps

module domira_sequencer #(
  parameter int BYPASS_CYCLES = 16
) (
  input  logic CLK,
  input  logic EN,
  input  logic POWER_GOOD,
  output logic BYPASS,
  output logic READY
);

  localparam int COUNT_WIDTH = (BYPASS_CYCLES > 1) ? $clog2(BYPASS_CYCLES) : 1;

  logic                   gated_clock;
  logic                   clear_n;
  logic                   clock_enable;
  logic [1:0]             enable_sync;
  logic [COUNT_WIDTH-1:0] count;

  // Asynchronous clear
  // POWER_GOOD is low until the bias loop carries current, so a supply
  // that ramps with EN already high still clears every register.
  // always_comb runs once at time zero, after the flops wait on their
  // events, so a clear that is asserted from the start still reaches
  // them in simulation. A plain assign would be settled before they wait.
  always_comb clear_n = EN & POWER_GOOD;

  // Clock gate
  // The gate closes once READY is high, so no register toggles while the
  // amplifier is in use and no clock harmonic reaches the band. The kit's
  // cell is instantiated because Yosys maps an RTL latch and AND to a
  // separate latch and and2.
  assign clock_enable = clear_n & ~READY;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK  (CLK),
    .GATE (clock_enable),
    .GCLK (gated_clock)
  );

  // Synchroniser, bypass counter and READY
  // READY is the only state bit of the outputs and BYPASS is its
  // complement, so no miscounted clock can leave the pair illegal. BYPASS
  // is closed from the clear onwards, so the gate network charges with RB
  // shorted from the moment the bias starts, whatever the delay between EN
  // and POWER_GOOD.
  assign BYPASS = ~READY;

  always_ff @(posedge gated_clock or negedge clear_n) begin
    if (!clear_n) begin
      enable_sync <= '0;
      count       <= '0;
      READY       <= 1'b0;
    end else begin
      enable_sync <= {enable_sync[0], 1'b1};

      if (enable_sync[1] && !READY) begin
        if (count == COUNT_WIDTH'(BYPASS_CYCLES - 1)) begin
          READY <= 1'b1;
        end else begin
          count <= count + 1'b1;
        end
      end
    end
  end

endmodule
