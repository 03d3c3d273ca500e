cubic amplifier under a stepped tone, compression known answer
* ------------------------------------------------------------------
* cubic_compression_tran.sp : stepped-tone transient of a cubic stage
* ------------------------------------------------------------------

* The stage is y = 4 x - 580 x^3 into 50 ohm, whose input 1 dB point is
* -20.0 dBm and whose small-signal gain is 12.04 dB. The source EMF is
* twice the wanted input amplitude, since the 50 ohm input halves it.

.option num_threads=1
.param f0=2.44e9 pstart=-40 pstep=1 tstep=5n a3=580

Vdd  vdd 0   dc 1.8
Rdd  vdd 0   450

Bsrc src 0   V = 2 * sqrt(2 * 50 * 1e-3 * pow(10, (pstart + pstep * floor(time / tstep)) / 10))
+              * sin(2 * pi * f0 * time)
Rsrc src in  50
Rin  in  0   50
Bamp out 0   V = 4 * v(in) - a3 * v(in) * v(in) * v(in)
Rl   out 0   50

.control
set num_threads=1
tran 2p 120n 0 10p
echo f0_hz 2.44e9          >  compression.cfg
echo p_start_dbm -40       >> compression.cfg
echo p_step_db 1           >> compression.cfg
echo steps 24              >> compression.cfg
echo t_step_s 5e-9         >> compression.cfg
echo t_skip_s 1e-9         >> compression.cfg
echo r_source_ohm 50       >> compression.cfg
echo r_load_ohm 50         >> compression.cfg
set wr_singlescale
set wr_vecnames
wrdata compression.dat v(out) v(in) i(vdd)
.endc

.end
