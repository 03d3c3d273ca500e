* domira input compression bench
.include $ROOT/spice/domira_analog.spice

* ------------------------------------------------------------------
* Tone steps
* ------------------------------------------------------------------

* 15 steps of 2 dB from -30 dBm available, 30 ns each
.param f0      = 2.44e9
.param pstart  = -30
.param pstep   = 2
.param tstep   = 30n
.param tskip   = 10n
.param tedge   = 1n
.param rsource = 50
.param rload   = 50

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

* Peak open-circuit amplitude of step k is sqrt(8 Rs P), with P in watts.
bamp   amp    0  v = sqrt(8 * rsource * 1e-3 * pwr(10, (pstart + pstep * floor(time / tstep)) / 10))
+                    * min(1, time / tedge)
bsrc   src    0  v = v(amp) * sin(2 * 3.14159265 * f0 * time)
rsrc   src    rf_in {rsource}
cpadin  rf_in  0  100f
xdut    vdd 0 rf_in rf_out en byp power_good domira_analog
cpadout rf_out 0  100f
rldout  rf_out 0  {rload}

* ------------------------------------------------------------------
* Tank currents
* ------------------------------------------------------------------

* The kit's MIM parameters at this corner, from which the post script sizes
* CD found by connection in the simulated netlist. The MIM's own current
* vector is reachable only under its extracted instance name, which changes
* with the drawing, so CD's current is taken as C dV/dt of the drain node.
vmimca  kit_mim_ca 0  {sw_cap_mim_ca * 1e12}
vmimdw  kit_mim_dw 0  {sw_cap_mim_dw * 1e6}

* M1's current is read in Ls, because RD across Ld takes a share of the
* drain's DC path.
.save v(rf_out) v(xdut.g) v(xdut.d) v(xdut.xcore.cas) l.xdut.xls.l1#branch
+ l.xdut.xld.l1#branch v(kit_mim_ca) v(kit_mim_dw)

.control
tran 4p 450n 0 4p
let i_drain = l.xdut.xls.l1#branch
let vds_m2_peak = v(xdut.d) - v(xdut.xcore.cas)
let ld_rms = l.xdut.xld.l1#branch
let mim_ca = v(kit_mim_ca)[0] * 1e-12
let mim_dw = v(kit_mim_dw)[0]
set wr_singlescale
set wr_vecnames
wrdata compression.dat v(rf_out) v(xdut.g) v(xdut.d) vds_m2_peak i_drain ld_rms
echo "f0_hz 2.44e9" > compression.cfg
echo "p_start_dbm -30" >> compression.cfg
echo "p_step_db 2" >> compression.cfg
echo "steps 15" >> compression.cfg
echo "t_step_s 30e-9" >> compression.cfg
echo "t_skip_s 10e-9" >> compression.cfg
echo "r_source_ohm 50" >> compression.cfg
echo "r_load_ohm 50" >> compression.cfg
echo "mim_ca_f_per_um2 $&mim_ca" >> compression.cfg
echo "mim_dw_um $&mim_dw" >> compression.cfg
.endc

.end
