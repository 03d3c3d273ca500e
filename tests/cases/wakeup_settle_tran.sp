exponential supply current with clock spikes, settling known answer
* ------------------------------------------------------------------
* wakeup_settle_tran.sp : wake-up current with a known settling time
* ------------------------------------------------------------------

* After EN rises at 200 ns the load draws 4.3 mA (1 - exp(-t / 150 ns)),
* and a 40 mA, 0.4 ns triangle on every 31.25 ns clock edge adds
* 0.256 mA of mean. The settled current is 4.556 mA and the average
* enters the 2% band 578.1 ns after EN.

.option num_threads=1

Vdd   vdd 0  dc 1.8
Ven   en  0  pwl(0 0 199.5n 0 200.5n 1.8)
Bload vdd 0  I = time > 200n ? 4.3m * (1 - exp(-(time - 200n) / 150n)) : 0
Iclk  vdd 0  pulse(0 40m 200n 0.2n 0.2n 1f 31.25n)
Ren   en  0  1meg

.control
set num_threads=1
tran 0.05n 2.5u 0 0.2n
echo vdd_v 1.8             >  settle.cfg
echo clock_period_s 31.25e-9 >> settle.cfg
echo tolerance 0.02        >> settle.cfg
echo final_window_s 0.5e-6 >> settle.cfg
let isupply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(en) isupply
.endc

.end
