domira clock spur at RF_OUT through the supply and ground impedance

* ------------------------------------------------------------------
* spur.sp : clock feed-through at 2.432 GHz before and after READY
* ------------------------------------------------------------------

.include $ROOT/spice/domira.spice
.include $ROOT/build/netlist/domira_sequencer_gates.spice

.param vdd               = 1.8
.param clock_period      = 31.25n
.param edge              = 200p
.param enable_at         = 20n
.param window_periods    = 1
.param window            = {window_periods*clock_period}
.param coarse_step       = 500p

* 2.432 GHz is the 76th clock harmonic, so it falls on a bin of any
* window that holds a whole number of clock periods.
.param harmonic          = 76
.param spur_frequency    = {harmonic/clock_period}
.param samples_per_cycle = 20
.param sample            = {1/(samples_per_cycle*spur_frequency)}
.param sample_pulses     = {harmonic*window_periods*samples_per_cycle/4}

* The bypass window lies inside the 16-clock bypass, and the ready
* window ends the run, after READY at every corner.
.param bypass_start      = {enable_at + 300n}
.param ready_start       = {enable_at + 760n}
.param stop_time         = {ready_start + window}

.csparam vdd_v          = {vdd}
.csparam clock_period_s = {clock_period}
.csparam frequency_hz   = {spur_frequency}
.csparam bypass_start_s = {bypass_start}
.csparam bypass_stop_s  = {bypass_start + window}
.csparam ready_start_s  = {ready_start}
.csparam stop_time_s    = {stop_time}
.csparam coarse_step_s  = {coarse_step}

* ------------------------------------------------------------------
* Supply and ground impedance
* ------------------------------------------------------------------

vsupply supply_source 0 {vdd}
rsupply supply_source supply_series 0.1
lsupply supply_series supply        1n
lground ground        ground_series 1n
rground ground_series 0             0.1

* ------------------------------------------------------------------
* Enable and clock
* ------------------------------------------------------------------

venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at + edge} {vdd})
renable enable_source en 50

vclock clock_source 0 pulse(0 {vdd} {clock_period/4} {edge} {edge} {clock_period/2 - edge} {clock_period})
rclock clock_source clk 50

* ------------------------------------------------------------------
* Sample points
* ------------------------------------------------------------------

* The edges of these unloaded pulses are breakpoints, one at every
* sample, so the step is held to 20 points a cycle inside the two
* windows only and the rest of the run can take coarse steps.
vsample_bypass sample_bypass 0 pulse(0 1 {bypass_start} {sample} {sample} {sample} {4*sample} {sample_pulses})
rsample_bypass sample_bypass 0 1k
vsample_ready  sample_ready  0 pulse(0 1 {ready_start} {sample} {sample} {sample} {4*sample} {sample_pulses})
rsample_ready  sample_ready  0 1k

* ------------------------------------------------------------------
* RF terminations and READY load
* ------------------------------------------------------------------

* RF_IN has its 50 ohm termination and no tone.
rsource  rf_in  0 50
cpad_in  rf_in  0 100f
rload    rf_out 0 50
cpad_out rf_out 0 100f
cready   ready  0 5f

xdut supply ground rf_in rf_out en clk ready domira

* ------------------------------------------------------------------
* Run and spur.dat
* ------------------------------------------------------------------

.control
save v(rf_out) v(ready)
tran $&coarse_step_s $&stop_time_s 0 $&coarse_step_s

echo "vdd_v $&vdd_v" > spur.cfg
echo "clock_period_s $&clock_period_s" >> spur.cfg
echo "frequency_hz $&frequency_hz" >> spur.cfg
echo "load_ohm 50" >> spur.cfg
echo "bypass_start_s $&bypass_start_s" >> spur.cfg
echo "bypass_stop_s $&bypass_stop_s" >> spur.cfg
echo "ready_start_s $&ready_start_s" >> spur.cfg
echo "ready_stop_s $&stop_time_s" >> spur.cfg
set wr_singlescale
set wr_vecnames
wrdata spur.dat v(ready) v(rf_out)
.endc

.end
