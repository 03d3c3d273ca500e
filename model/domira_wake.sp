domira cold wake-up and re-enable for the model fit

* ------------------------------------------------------------------
* domira_wake.sp : settled wake-up record for the model
* ------------------------------------------------------------------

.include $ROOT/spice/domira.spice
.include $ROOT/spice/domira_sequencer_cosim.spice

.param vdd          = 1.8
.param clock_period = 31.25n
.param edge         = 200p
.param enable_at    = 200n
.param held         = 2u
.param low_time     = 100n
.param again_at     = {enable_at + held + low_time}
.param stop_time    = {again_at + held}

.csparam vdd_v       = {vdd}
.csparam stop_time_s = {stop_time}

* ------------------------------------------------------------------
* Supply, enable and clock
* ------------------------------------------------------------------

vsupply supply 0 {vdd}

venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at + edge} {vdd}
+                           {enable_at + held} {vdd} {enable_at + held + edge} 0
+                           {again_at} 0 {again_at + edge} {vdd})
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
* Run and record
* ------------------------------------------------------------------

.control
save v(en) v(ready) v(xdut.power_good) i(vsupply)
tran 100p $&stop_time_s 0 500p
let supply_current = -i(vsupply)
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(en) v(xdut.power_good) v(ready) supply_current
.endc

.end
