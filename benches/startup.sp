* domira bias start-up bench, slow supply ramp
.include $ROOT/spice/domira.spice
.include $ROOT/spice/domira_sequencer_cosim.spice

.param clock_period = 31.25n
.param edge         = 200p

* ------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------

* The supply rises over 10 us with EN tied high, so the bias must leave
* its zero-current state on its own, and the sequencer must be cleared by
* POWER_GOOD alone before it raises READY.
vdd    vdd    0  pwl(0 0 10u {vdd})
ren    vdd    en 1k

vclock clock_source 0 pulse(0 {vdd} {clock_period/4} {edge} {edge} {clock_period/2 - edge} {clock_period})
rclock clock_source clk 50

* ------------------------------------------------------------------
* Source, device and load
* ------------------------------------------------------------------

vsrc    src    0      0
rsrc    src    rf_in  50
cpadin  rf_in  0      100f
xdut    vdd 0 rf_in rf_out en clk ready domira
cpadout rf_out 0      100f
rload   rf_out 0      50
cready  ready  0      5f

* M1's current is read in Ls, because RD across Ld takes a share of the
* drain's DC path. The mirror current is read at the bias's output leg,
* because the drawn M3 is extracted finger by finger.
.save l.xdut.xanalog.xls.l1#branch v(xdut.xanalog.s) v(xdut.xanalog.xcore.cas)
+ v(xdut.xanalog.xcore.mir) @m.xdut.xanalog.xbias.xmpi.msky130_fd_pr__pfet_01v8[id]
+ v(ready) v(xdut.power_good) v(vdd)

.control
tran 5n 13u 0 5n
let idrain = l.xdut.xanalog.xls.l1#branch
let imirror = abs(@m.xdut.xanalog.xbias.xmpi.msky130_fd_pr__pfet_01v8[id])
let vds1 = v(xdut.xanalog.xcore.cas) - v(xdut.xanalog.s)
let vds3 = v(xdut.xanalog.xcore.mir)
meas tran drain avg idrain from=12u to=13u
meas tran mirror avg imirror from=12u to=13u
meas tran vds1_v avg vds1 from=12u to=13u
meas tran vds3_v avg vds3 from=12u to=13u
let drain_ma = drain * 1e3
let mirror_ratio = drain / (4 * mirror)
echo "drain_ma = $&drain_ma"
echo "mirror_ratio = $&mirror_ratio"

* POWER_GOOD is high while the supply is too low to turn the start-up's
* pull-up on, so the clear is the low pulse that the start-up gives before
* the loop carries current. A missing pulse fails the measures.
let power_good_margin = v(xdut.power_good) - v(vdd)/2
meas tran clear_start when power_good_margin=0 fall=1 td=1u
meas tran clear_end when power_good_margin=0 rise=last
meas tran clear_supply find v(vdd) at=clear_end
meas tran ready_level avg v(ready) from=12u to=13u
let clear_width_ns = (clear_end - clear_start)*1e9
let clear_supply_v = clear_supply
let ready_fraction = ready_level / v(vdd)[length(v(vdd)) - 1]
echo "clear_width_ns = $&clear_width_ns"
echo "clear_supply_v = $&clear_supply_v"
echo "ready_fraction = $&ready_fraction"
.endc

.end
