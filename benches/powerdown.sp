* domira power-down supply current bench
.include $ROOT/spice/domira_analog.spice

* ------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------

* EN falls at 200 ns from the enabled state, so the switches are shown
* turning a running amplifier off.
vdd    vdd    0  {vdd}
ven    en_src 0  pwl(0 {vdd} 200n {vdd} 200.1n 0)
ren    en_src en 100
vbyp   byp    0  0

* ------------------------------------------------------------------
* Source, device and load
* ------------------------------------------------------------------

vsrc    src    0      0
rsrc    src    rf_in  50
cpadin  rf_in  0      100f
xdut    vdd 0 rf_in rf_out en byp power_good domira_analog
cpadout rf_out 0      100f
rload   rf_out 0      50

.save i(vdd) v(en) @m.xdut.xbias.xmsup.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id]

.control
tran 1n 3u 0 5n
let isupply = -i(vdd)
meas tran idd avg isupply from=2.5u to=3u
let idd_ua = idd * 1e6
echo "idd_ua = $&idd_ua"

* start-up branch of the bias, pull-up and injector
let ipullup = abs(@m.xdut.xbias.xmsup.msky130_fd_pr__pfet_01v8[id])
let iinject = abs(@m.xdut.xbias.xminj.msky130_fd_pr__nfet_01v8[id])
meas tran pullup avg ipullup from=2.5u to=3u
meas tran inject avg iinject from=2.5u to=3u
let startup_branch_ua = (pullup + inject) * 1e6
echo "startup_branch_ua = $&startup_branch_ua"
.endc

.end
