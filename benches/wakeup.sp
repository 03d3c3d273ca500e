domira wake-up from EN with the sequencer acting

* ------------------------------------------------------------------
* wakeup.sp : supply settling and bypass release after EN rises
* ------------------------------------------------------------------

.include $ROOT/spice/domira.spice

.param vdd          = 1.8
.param clock_period = 31.25n
.param edge         = 200p
.param enable_at    = 200n
.param stop_time    = 2.5u
.param final_window = 500n

.csparam vdd_v          = {vdd}
.csparam clock_period_s = {clock_period}
.csparam final_window_s = {final_window}
.csparam stop_time_s    = {stop_time}

* ------------------------------------------------------------------
* Supply, enable and clock
* ------------------------------------------------------------------

vsupply supply 0 {vdd}

venable enable_source 0 pwl(0 0 {enable_at} 0 {enable_at + edge} {vdd})
renable enable_source en 50

vclock clock_source 0 pulse(0 {vdd} {clock_period/4} {edge} {edge} {clock_period/2 - edge} {clock_period})
rclock clock_source clk 50

* ------------------------------------------------------------------
* RF terminations and READY load
* ------------------------------------------------------------------

rsource rf_in 0 50
cpad_in rf_in 0 100f
rload   rf_out 0 50
cpad_out rf_out 0 100f
cready  ready 0 5f

xdut supply 0 rf_in rf_out en clk ready domira

* ------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------

.control
save v(en) v(ready) i(vsupply) v(xdut.xanalog.vb) v(xdut.xanalog.x)
tran 100p $&stop_time_s 0 100p

let isupply = -i(vsupply)
let vb_minus_x = v(xdut.xanalog.vb) - v(xdut.xanalog.x)
let half_supply = vdd_v/2

meas tran enable_rise when v(en)=$&half_supply rise=1
meas tran ready_rise when v(ready)=$&half_supply rise=1
meas tran vb_minus_x_at_ready find vb_minus_x at=$&ready_rise

let ready_ns = (ready_rise - enable_rise)*1e9
let vb_minus_x_mv = vb_minus_x_at_ready*1e3
print ready_ns
print vb_minus_x_mv

* settle.cfg and settle.dat for the settling post-processor
echo "vdd_v $&vdd_v" > settle.cfg
echo "clock_period_s $&clock_period_s" >> settle.cfg
echo "tolerance 0.02" >> settle.cfg
echo "final_window_s $&final_window_s" >> settle.cfg
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(en) isupply
.endc

.end
