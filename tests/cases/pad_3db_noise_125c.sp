matched 3 dB resistive pad, noise figure at 125 C
* ------------------------------------------------------------------
* pad_3db_noise_125c.sp : known-answer noise figure of a warm pad
* ------------------------------------------------------------------

* The source and load resistors are noiseless, as in the amplifier's
* noise bench, and the pad runs at the circuit temperature, so
* F = 1 + (L - 1) T / 290 once the source's 290 K share is added.

.option num_threads=1
.temp 125

Vsrc src 0   dc 0 ac 1
Rsrc src in  50 noisy=0
R1   in  mid 8.549868
R2   mid 0   141.926156
R3   mid out 8.549868
Rl   out 0   50 noisy=0

.control
set num_threads=1
noise v(out) Vsrc dec 100 1e9 10e9
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum
.endc

.end
