* domira noise figure bench
.include $ROOT/spice/domira_analog.spice

* ------------------------------------------------------------------
* Supply and controls
* ------------------------------------------------------------------

vdd    vdd    0  {vdd}
ven    en_src 0  {vdd}
ren    en_src en 100
vbyp   byp    0  0

* ------------------------------------------------------------------
* Source, device and load
* ------------------------------------------------------------------

* The source resistor is noiseless and its 290 K noise is added in the
* post script, because ngspice gives no way to hold one instance at 290 K
* while the bench temperature moves (instance temp is misread, and dtemp
* cannot see the bench temperature).
vsrc    src    0      dc 0 ac 1
rsrc    src    rf_in  50 noisy=0
cpadin  rf_in  0      100f
xdut    vdd 0 rf_in rf_out en byp power_good domira_analog
cpadout rf_out 0      100f
rload   rf_out 0      50 noisy=0

.control
noise v(rf_out) vsrc lin 21 2.34e9 2.54e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc

.end
