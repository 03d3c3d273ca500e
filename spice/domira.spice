* ------------------------------------------------------------------
* domira.spice : amplifier beside its wake-up sequencer in d_cosim
* ------------------------------------------------------------------

* Kit cells
* signoff drops the kit's subcircuits read here and supplies the cells
* that are used itself, so this line serves runs outside signoff only.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include $ROOT/spice/domira_analog.spice

.subckt domira VDD VSS RF_IN RF_OUT EN CLK READY

* ------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------

xanalog VDD VSS RF_IN RF_OUT EN BYPASS domira_analog

* ------------------------------------------------------------------
* Sequencer pins
* ------------------------------------------------------------------

* pin buffers into the bridges
xclock_buffer  CLK VSS VSS VDD VDD clock_buffered  sky130_fd_sc_hd__clkbuf_1
xenable_buffer EN  VSS VSS VDD VDD enable_buffered sky130_fd_sc_hd__buf_1

* output buffers from the bridges
xbypass_buffer bypass_level VSS VSS VDD VDD BYPASS sky130_fd_sc_hd__buf_2
xready_buffer  ready_level  VSS VSS VDD VDD READY  sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------
* Sequencer in Icarus
* ------------------------------------------------------------------

* The inputs are sliced at half the supply with no band between, so a
* slow edge can never hand the logic an unknown clock.
abridge_in [clock_buffered enable_buffered] [clock_digital enable_digital] sequencer_input
.model sequencer_input adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
+ rise_delay=10p fall_delay=10p

* The output delay stands for the clock-to-output time of a kit flop.
asequencer [clock_digital enable_digital] [bypass_digital ready_digital] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/domira_sequencer.vvp"] delay=350p

abridge_out [bypass_digital ready_digital] [bypass_level ready_level] sequencer_output
.model sequencer_output dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
+ t_rise=100p t_fall=100p

.ends domira
