* domira S-parameter bench
.include $ROOT/spice/domira_analog.spice
.include $ROOT/build/netlist/domira_bias.spice

* ------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------

vdd    vdd    0  {vdd}
ven    en_src 0  {vdd}
ren    en_src en 100
vbyp   byp    0  0

* ------------------------------------------------------------------
* Device and pads
* ------------------------------------------------------------------

xdut   vdd 0 rf_in rf_out en byp power_good domira_analog
cpadin  rf_in  0 100f
cpadout rf_out 0 100f

* The two ports are the only terminations, since each holds its own 50 ohm.
vp1    rf_in  0 dc 0 ac 1 portnum 1 z0 50
vp2    rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
op
let drain_ma = -i(vdd) * 1e3
echo "idd_op_ma = $&drain_ma"
sp lin 991 0.1e9 10e9
let Rbase = 50
wrs2p sparam.s2p
.endc

.end
