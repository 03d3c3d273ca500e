* domira drain current under mismatch
.include $ROOT/spice/domira_analog.spice

* ------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------

vdd    vdd    0  {vdd}
ven    en_src 0  pwl(0 0 20n 0 20.1n {vdd})
ren    en_src en 100
vbyp   byp_src 0 pwl(0 0 20n 0 20.1n {vdd} 400n {vdd} 400.1n 0)
rbyp   byp_src byp 100

* ------------------------------------------------------------------
* Source, device and load
* ------------------------------------------------------------------

vsrc    src    0      0
rsrc    src    rf_in  50
cpadin  rf_in  0      100f
xdut    vdd 0 rf_in rf_out en byp power_good domira_analog
cpadout rf_out 0      100f
rload   rf_out 0      50

* M1's current is read in Ls, because RD across Ld takes a share of the
* drain's DC path.
.save l.xdut.xls.l1#branch

.control
tran 2n 1.2u 0 2n
let idrain = l.xdut.xls.l1#branch
meas tran drain avg idrain from=1.1u to=1.2u
let drain_ma = drain * 1e3
echo "drain_ma = $&drain_ma"
.endc

.end
