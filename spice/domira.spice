* ------------------------------------------------------------------
* domira.spice : amplifier beside its wake-up sequencer
* ------------------------------------------------------------------

* The deck includes one form of domira_sequencer beside this file:
* spice/domira_sequencer_cosim.spice (RTL in d_cosim) or the flow's
* gate-level netlist typed out as kit cells.

* Kit cells
* signoff drops the kit's subcircuits read here and supplies the cells
* that are used itself, so this line serves runs outside signoff only.
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.include $ROOT/spice/domira_analog.spice

.subckt domira VDD VSS RF_IN RF_OUT EN CLK READY

* ------------------------------------------------------------------
* Amplifier
* ------------------------------------------------------------------

* The amplifier and the clock pin buffer draw through 0 V sources, so the
* powerdown bench can give their shares of the supply current.
vanalog_supply VDD analog_vdd 0
xanalog analog_vdd VSS RF_IN RF_OUT EN BYPASS power_good domira_analog

* ------------------------------------------------------------------
* Sequencer pins
* ------------------------------------------------------------------

* pin buffers
vclock_pin_supply  VDD clock_pin_vdd 0
xclock_buffer      CLK        VSS VSS clock_pin_vdd clock_pin_vdd clock_buffered sky130_fd_sc_hd__clkbuf_1
xenable_buffer     EN         VSS VSS VDD VDD enable_buffered     sky130_fd_sc_hd__buf_1
xpower_good_buffer power_good VSS VSS VDD VDD power_good_buffered sky130_fd_sc_hd__buf_1

* output buffers
xbypass_buffer bypass_level VSS VSS VDD VDD BYPASS sky130_fd_sc_hd__buf_2
xready_buffer  ready_level  VSS VSS VDD VDD READY  sky130_fd_sc_hd__buf_2

xsequencer VDD VSS clock_buffered enable_buffered power_good_buffered
+          bypass_level ready_level domira_sequencer

.ends domira
