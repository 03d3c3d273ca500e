// ------------------------------------------------------------------
// gates_sequencer.v : small routed netlist for gates_to_spice tests
// ------------------------------------------------------------------

module domira_sequencer (BYPASS,
    CLK,
    EN,
    POWER_GOOD,
    READY,
    VSS,
    VDD);
 output BYPASS;
 input CLK;
 input EN;
 input POWER_GOOD;
 output READY;
 inout VSS;
 inout VDD;

 wire clear_n;
 wire clock_enable;
 wire gated_clock;
 wire \count[0] ;
 wire ready_level;

 sky130_fd_sc_hd__and2_1 _14_ (.A(EN),
    .B(POWER_GOOD),
    .X(clear_n),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__nor2b_1 _15_ (.A(ready_level),
    .B_N(clear_n),
    .Y(clock_enable),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dlclkp_1 clock_gate (.GATE(clock_enable),
    .GCLK(gated_clock),
    .CLK(CLK),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFFE_PN0P_  (.D(ready_level),
    .Q(\count[0] ),
    .RESET_B(clear_n),
    .CLK(gated_clock),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__dfstp_1 bypass_flop (.D(\count[0] ),
    .Q(BYPASS),
    .SET_B(clear_n),
    .CLK(gated_clock),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__clkbuf_1 clkload0 (.A(gated_clock),
    .X(),
    .VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__decap_3 FILLER_0_0 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__fill_2 FILLER_0_3 (.VGND(VSS),
    .VNB(VSS),
    .VPB(VDD),
    .VPWR(VDD));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_0 (.VGND(VSS),
    .VPWR(VDD));
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 (.VGND(VSS),
    .VPWR(VDD));
 assign READY = ready_level;
endmodule
