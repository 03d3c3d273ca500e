domira wake-up and re-enable from EN with the sequencer acting

* ------------------------------------------------------------------
* wakeup.sp : supply settling after a cold wake-up and a re-enable
* ------------------------------------------------------------------

.include $ROOT/spice/domira.spice
.include $ROOT/spice/domira_sequencer_cosim.spice

.param vdd          = 1.8
.param clock_period = 31.25n
.param edge         = 200p
.param final_window = 500n
.param held         = 2u
.param low_time     = 100n

* EN rises from cold at enable_at and is held, falls for low_time, rises
* and drops for drop_time inside the bypass interval, rises and is held,
* falls for low_time, rises, falls again shortly after READY for low_time
* and rises for the last time. The 25 ns drop shows that the discharge
* switches empty VB and X before the next wake-up. d_cosim runs once in a
* process, so all edges share one transient.
.param enable_at    = 200n
.param drop_time    = 25n
.param again_at     = {enable_at + held + low_time}
.param drop_at      = {again_at + 300n}
.param after_drop   = {drop_at + drop_time}
.param rearm_at     = {after_drop + held + low_time}
.param disable_at   = {rearm_at + 800n}
.param reenable_at  = {disable_at + low_time}
.param stop_time    = {reenable_at + held}

.csparam vdd_v          = {vdd}
.csparam clock_period_s = {clock_period}
.csparam final_window_s = {final_window}
.csparam stop_time_s    = {stop_time}
.csparam disable_at_s   = {disable_at}
.csparam ready_from_s   = {disable_at - 300n}
.csparam drop_end_s     = {after_drop}

* ------------------------------------------------------------------
* Supply, enable and clock
* ------------------------------------------------------------------

vsupply supply 0 {vdd}

venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at + edge} {vdd}
+                           {enable_at + held} {vdd} {enable_at + held + edge} 0
+                           {again_at} 0 {again_at + edge} {vdd}
+                           {drop_at} {vdd} {drop_at + edge} 0
+                           {after_drop} 0 {after_drop + edge} {vdd}
+                           {after_drop + held} {vdd} {after_drop + held + edge} 0
+                           {rearm_at} 0 {rearm_at + edge} {vdd}
+                           {disable_at} {vdd} {disable_at + edge} 0
+                           {reenable_at} 0 {reenable_at + edge} {vdd})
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

.control
save v(en) v(ready) i(vsupply) v(xdut.xanalog.xcore.vb) v(xdut.xanalog.x)
tran 100p $&stop_time_s 0 500p

let isupply = -i(vsupply)
let vb_minus_x = v(xdut.xanalog.xcore.vb) - v(xdut.xanalog.x)
let half_supply = vdd_v/2

* cold wake-up
meas tran enable_rise when v(en)=$&half_supply rise=1
meas tran ready_rise when v(ready)=$&half_supply rise=1
meas tran vb_minus_x_at_ready find vb_minus_x at=$&ready_rise
let ready_ns = (ready_rise - enable_rise)*1e9
let vb_minus_x_mv = vb_minus_x_at_ready*1e3
print ready_ns
print vb_minus_x_mv

* VB and X at the end of the short drop
meas tran vb_after_drop find v(xdut.xanalog.xcore.vb) at=$&drop_end_s
meas tran x_after_drop find v(xdut.xanalog.x) at=$&drop_end_s
let vb_after_drop_mv = vb_after_drop*1e3
let x_after_drop_mv = x_after_drop*1e3
print vb_after_drop_mv
print x_after_drop_mv

* EN must fall within 300 ns after READY, or the measure fails
meas tran rearm_ready when v(ready)=$&half_supply rise=1 from=$&ready_from_s to=$&disable_at_s
let disable_after_ready_ns = (disable_at_s - rearm_ready)*1e9
print disable_after_ready_ns

* settle.cfg and settle.dat for the settling post-processor
echo "vdd_v $&vdd_v" > settle.cfg
echo "clock_period_s $&clock_period_s" >> settle.cfg
echo "tolerance 0.02" >> settle.cfg
echo "final_window_s $&final_window_s" >> settle.cfg
echo "enable_edges 5" >> settle.cfg
echo "held_s 1.5e-6" >> settle.cfg
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(en) isupply
.endc

.end
