domira power-down supply current with the clock running

* ------------------------------------------------------------------
* powerdown.sp : whole macro with EN low and CLK at 32 MHz
* ------------------------------------------------------------------

.include $ROOT/spice/domira.spice
.include $ROOT/build/netlist/domira_sequencer_gates.spice

.param vdd          = 1.8
.param clock_period = 31.25n
.param edge         = 200p
.param disable_at   = 200n

* Idle current is averaged over a whole number of clock periods.
.param window_start = 2.5u
.param window_stop  = {window_start + 16*clock_period}

.csparam window_start_s = {window_start}
.csparam window_stop_s  = {window_stop}

* ------------------------------------------------------------------
* Supply, enable and clock
* ------------------------------------------------------------------

* EN falls from the enabled state, so the switches are shown turning a
* running amplifier off.
vsupply supply 0 {vdd}

venable enable_source 0 pwl(0 {vdd} {disable_at} {vdd} {disable_at + edge} 0)
renable enable_source en 50

vclock clock_source 0 pulse(0 {vdd} {clock_period/4} {edge} {edge} {clock_period/2 - edge} {clock_period})
rclock clock_source clk 50

* ------------------------------------------------------------------
* RF terminations and READY load
* ------------------------------------------------------------------

rsource  rf_in  0 50
cpad_in  rf_in  0 100f
rload    rf_out 0 50
cpad_out rf_out 0 100f
cready   ready  0 5f

xdut supply 0 rf_in rf_out en clk ready domira

* ------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------

.save i(vsupply)
+ i(v.xdut.vanalog_supply) i(v.xdut.vclock_pin_supply) i(v.xdut.xsequencer.vclock_gate_supply)

.control
tran 1n $&window_stop_s 0 2n

let isupply = -i(vsupply)
meas tran idd avg isupply from=$&window_start_s to=$&window_stop_s
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"

* shares: amplifier, CLK pin buffer, clock gate and the rest of the logic
let ianalog = i(v.xdut.vanalog_supply)
let iclock_pin = i(v.xdut.vclock_pin_supply)
let iclock_gate = i(v.xdut.xsequencer.vclock_gate_supply)
meas tran analog avg ianalog from=$&window_start_s to=$&window_stop_s
meas tran clock_pin avg iclock_pin from=$&window_start_s to=$&window_stop_s
meas tran clock_gate avg iclock_gate from=$&window_start_s to=$&window_stop_s
let analog_ua = analog * 1e6
let clock_pin_ua = clock_pin * 1e6
let clock_gate_ua = clock_gate * 1e6
let logic_ua = idd_ua - analog_ua - clock_pin_ua - clock_gate_ua
echo "analog_ua = $&analog_ua"
echo "clock_pin_ua = $&clock_pin_ua"
echo "clock_gate_ua = $&clock_gate_ua"
echo "logic_ua = $&logic_ua"
.endc

.end
