domira power-on clear on a 100 us supply ramp

* ------------------------------------------------------------------
* startup_slow.sp : supply ramp of 100 us with EN tied high
* ------------------------------------------------------------------

* The sequencer is the flow's gate-level netlist as kit cells, because
* d_cosim's bridges would hold the RTL clear until half the supply.
.include $ROOT/spice/domira.spice
.include $ROOT/build/netlist/domira_sequencer_gates.spice

.param clock_period = 31.25n
.param edge         = 200p
.param ramp         = 100u
.param stop_time    = {ramp + 3u}

.csparam vdd_v       = {vdd}
.csparam stop_time_s = {stop_time}
.csparam settled_s   = {ramp + 2u}

* ------------------------------------------------------------------
* Supply, enable and clock
* ------------------------------------------------------------------

* On this ramp the loop starts below the level where the kit cells run
* 32 MHz at the slow corners, so POWER_GOOD's supply comparator alone
* holds the clear while the clock runs.
vdd_slow vdd_slow 0 pwl(0 0 {ramp} {vdd})
ren_slow vdd_slow en_slow 1k

vclock clock_source 0 pulse(0 {vdd} {clock_period/4} {edge} {edge} {clock_period/2 - edge} {clock_period})
rclock clock_source clk 50

* ------------------------------------------------------------------
* Macro with its terminations
* ------------------------------------------------------------------

rsrc    rf_in  0 50
cpadin  rf_in  0 100f
cpadout rf_out 0 100f
rload   rf_out 0 50
cready  ready_slow 0 5f

xslow vdd_slow 0 rf_in rf_out en_slow clk ready_slow domira

* ------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------

.save v(vdd_slow) v(ready_slow) v(xslow.bypass) v(xslow.power_good) l.xslow.xanalog.xls.l1#branch

.control
tran 5n $&stop_time_s 0 10n

let drain_slow = l.xslow.xanalog.xls.l1#branch
meas tran drain_settled avg drain_slow from=$&settled_s to=$&stop_time_s
let drain_ma = drain_settled * 1e3
echo "drain_ma = $&drain_ma"

* startup.cfg and startup.dat for the READY counter
echo "vdd_v $&vdd_v" > startup.cfg
echo "valid_supply_v 0.4" >> startup.cfg
echo "low_share 0.3" >> startup.cfg
echo "high_share 0.7" >> startup.cfg
let vdd_slow = v(vdd_slow)
let ready_slow = v(ready_slow)
let bypass_slow = v(xslow.bypass)
let power_good_slow = v(xslow.power_good)
linearize vdd_slow ready_slow bypass_slow power_good_slow drain_slow
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd_slow ready_slow bypass_slow power_good_slow drain_slow
.endc

.end
