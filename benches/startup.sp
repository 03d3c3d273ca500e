domira bias start-up and power-on clear on fast and slow supply ramps

* ------------------------------------------------------------------
* startup.sp : supply ramps of 100 ns and 10 us with EN tied high
* ------------------------------------------------------------------

* The sequencer is the flow's gate-level netlist as kit cells, because
* d_cosim's bridges would hold the RTL clear until half the supply.
.include $ROOT/spice/domira.spice
.include $ROOT/build/netlist/domira_sequencer_gates.spice
* the core's schematic, for a configuration that draws only the bias
.include $ROOT/build/netlist/domira_core.spice

.param clock_period = 31.25n
.param edge         = 200p
.param stop_time    = 13u

.csparam vdd_v       = {vdd}
.csparam stop_time_s = {stop_time}

* ------------------------------------------------------------------
* Supplies, enables and clock
* ------------------------------------------------------------------

* Each macro has its own supply and EN is tied to it, so the bias must
* leave its zero-current state on its own and the sequencer must be held
* clear by POWER_GOOD alone. The clock runs from the start at full swing.
vdd_fast vdd_fast 0 pwl(0 0 100n {vdd})
vdd_mid  vdd_mid  0 pwl(0 0 10u {vdd})
ren_fast vdd_fast en_fast 1k
ren_mid  vdd_mid  en_mid  1k

vclock clock_source 0 pulse(0 {vdd} {clock_period/4} {edge} {edge} {clock_period/2 - edge} {clock_period})
rclock clock_source clk 50

* ------------------------------------------------------------------
* Macros with their terminations
* ------------------------------------------------------------------

.subckt startup_load rf_in rf_out ready
rsrc    rf_in  0 50
cpadin  rf_in  0 100f
cpadout rf_out 0 100f
rload   rf_out 0 50
cready  ready  0 5f
.ends startup_load

xfast     vdd_fast 0 rf_in_fast rf_out_fast en_fast clk ready_fast domira
xload_fast rf_in_fast rf_out_fast ready_fast startup_load
xmid      vdd_mid  0 rf_in_mid  rf_out_mid  en_mid  clk ready_mid  domira
xload_mid  rf_in_mid  rf_out_mid  ready_mid  startup_load

* ------------------------------------------------------------------
* Run and measures
* ------------------------------------------------------------------

* M1's current is read in Ls, because RD across Ld takes a share of the
* drain's DC path. The mirror current is read in the IREF sense source,
* because the drawn M3 and MPI are extracted finger by finger.
.save v(vdd_fast) v(ready_fast) v(xfast.bypass) v(xfast.power_good) l.xfast.xanalog.xls.l1#branch
+ v(vdd_mid) v(ready_mid) v(xmid.bypass) v(xmid.power_good) l.xmid.xanalog.xls.l1#branch
+ v(xmid.xanalog.s) v(xmid.xanalog.xcore.cas) v(xmid.xanalog.xcore.mir)
+ v.xmid.xanalog.viref#branch

* The clock edges hold the step short where the logic switches, so the
* step may grow to 6 ns between them. Against 2 ns this gave the same
* drain current within 0.02% over the first 2 us at tt, in 17% less time.
.control
tran 0.5n $&stop_time_s 0 6n

* settled figures of the 10 us ramp, as before the fast ramp was added
let drain_mid = l.xmid.xanalog.xls.l1#branch
let drain_fast = l.xfast.xanalog.xls.l1#branch
let imirror = abs(v.xmid.xanalog.viref#branch)
let vds1 = v(xmid.xanalog.xcore.cas) - v(xmid.xanalog.s)
let vds3 = v(xmid.xanalog.xcore.mir)
meas tran drain_mid_a avg drain_mid from=12u to=13u
meas tran drain_fast_a avg drain_fast from=12u to=13u
meas tran mirror avg imirror from=12u to=13u
meas tran vds1_v avg vds1 from=12u to=13u
meas tran vds3_v avg vds3 from=12u to=13u
let drain_ma = drain_mid_a * 1e3
if drain_fast_a < drain_mid_a
  let drain_ma = drain_fast_a * 1e3
end
let mirror_ratio = drain_mid_a / (4 * mirror)
echo "drain_ma = $&drain_ma"
echo "mirror_ratio = $&mirror_ratio"

* POWER_GOOD ends the clear on the 10 us ramp. A POWER_GOOD that never
* rises fails the measure.
let good_margin = v(xmid.power_good) - v(vdd_mid)/2
meas tran clear_end when good_margin=0 rise=1 td=100n
meas tran clear_supply find v(vdd_mid) at=clear_end
meas tran ready_level avg v(ready_mid) from=12u to=13u
let clear_width_ns = clear_end*1e9
let clear_supply_v = clear_supply
let ready_fraction = ready_level / vdd_v
echo "clear_width_ns = $&clear_width_ns"
echo "clear_supply_v = $&clear_supply_v"
echo "ready_fraction = $&ready_fraction"

* startup.cfg and startup.dat for the READY counter
echo "vdd_v $&vdd_v" > startup.cfg
echo "valid_supply_v 0.4" >> startup.cfg
echo "low_share 0.3" >> startup.cfg
echo "high_share 0.7" >> startup.cfg
let vdd_fast = v(vdd_fast)
let ready_fast = v(ready_fast)
let bypass_fast = v(xfast.bypass)
let power_good_fast = v(xfast.power_good)
let vdd_mid = v(vdd_mid)
let ready_mid = v(ready_mid)
let bypass_mid = v(xmid.bypass)
let power_good_mid = v(xmid.power_good)
set wr_singlescale
set wr_vecnames
wrdata startup.dat vdd_fast ready_fast bypass_fast power_good_fast drain_fast vdd_mid ready_mid bypass_mid power_good_mid drain_mid
.endc

.end
