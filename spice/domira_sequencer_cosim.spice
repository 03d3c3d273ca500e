* ------------------------------------------------------------------
* domira_sequencer_cosim.spice : sequencer RTL in Icarus through d_cosim
* ------------------------------------------------------------------

.subckt domira_sequencer VDD VSS CLK EN POWER_GOOD BYPASS READY

* The inputs are sliced at half the supply with no band between, so a
* slow edge can never hand the logic an unknown clock.
abridge_in [CLK EN POWER_GOOD] [clock_digital enable_digital power_good_digital]
+          sequencer_input
.model sequencer_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p

* The output delay stands for the clock-to-output time of a kit flop.
asequencer [clock_digital enable_digital power_good_digital]
+          [bypass_digital ready_digital] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/sim/domira_sequencer.vvp"] delay=350p

abridge_out [bypass_digital ready_digital] [BYPASS READY] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p

.ends domira_sequencer
