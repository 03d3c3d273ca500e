* domira bias start-up bench, slow supply ramp
.include $ROOT/spice/domira_analog.spice

* ------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------

* The supply rises over 10 us with EN tied high, so the bias must leave
* its zero-current state on its own.
vdd    vdd    0  pwl(0 0 10u {vdd})
ren    vdd    en 1k
vbyp   byp    0  0

* ------------------------------------------------------------------
* Source, device and load
* ------------------------------------------------------------------

vsrc    src    0      0
rsrc    src    rf_in  50
cpadin  rf_in  0      100f
xdut    vdd 0 rf_in rf_out en byp domira_analog
cpadout rf_out 0      100f
rload   rf_out 0      50

* M1's current is read in Ls, because RD across Ld takes a share of the
* drain's DC path. The mirror current is read at the bias's output leg,
* because the drawn M3 is extracted finger by finger.
.save l.xdut.xls.l1#branch v(xdut.s) v(xdut.xcore.cas) v(xdut.xcore.mir)
+ @m.xdut.xbias.xmpi.msky130_fd_pr__pfet_01v8[id]

.control
tran 5n 13u 0 5n
let idrain = l.xdut.xls.l1#branch
let imirror = abs(@m.xdut.xbias.xmpi.msky130_fd_pr__pfet_01v8[id])
let vds1 = v(xdut.xcore.cas) - v(xdut.s)
let vds3 = v(xdut.xcore.mir)
meas tran drain avg idrain from=12u to=13u
meas tran mirror avg imirror from=12u to=13u
meas tran vds1_v avg vds1 from=12u to=13u
meas tran vds3_v avg vds3 from=12u to=13u
let drain_ma = drain * 1e3
let mirror_ratio = drain / (4 * mirror)
echo "drain_ma = $&drain_ma"
echo "mirror_ratio = $&mirror_ratio"
.endc

.end
