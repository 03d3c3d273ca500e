wake-up and re-enable current with known settling times, settling known answer
* ------------------------------------------------------------------
* wakeup_reenable_tran.sp : two enable edges with known settling times
* ------------------------------------------------------------------

* EN rises at 200 ns, falls at 2.19 us and rises again at 2.29 us.
* After the first edge the load draws 4.3 mA (1 - exp(-t / 150 ns)),
* nothing while EN is low, and 4.3 mA (1 + 1.5 exp(-t / 100 ns)) after
* the second edge. A 4 mA, 4 ns triangle on every 31.25 ns clock edge
* from 210 ns adds 0.256 mA of mean, so both spans settle at 4.556 mA.
* The average enters the 2% band 578.1 ns after the cold edge and
* 425.0 ns after the re-enable. The highest samples are the triangles'
* tips at 2.18075 us (8.30 mA) and 2.30575 us (13.81 mA).

.option num_threads=1

Vdd   vdd 0  dc 1.8
Ven   en  0  pwl(0 0 199.5n 0 200.5n 1.8 2.1895u 1.8 2.1905u 0 2.2895u 0 2.2905u 1.8)
Bload vdd 0  I = time < 200n ? 0 : time < 2.19u ? 4.3m * (1 - exp(-(time - 200n) / 150n))
+            : time < 2.29u ? 0 : 4.3m * (1 + 1.5 * exp(-(time - 2.29u) / 100n))
Iclk  vdd 0  pulse(0 4m 210n 2n 2n 1f 31.25n)
Ren   en  0  1meg

.control
set num_threads=1
tran 0.05n 4.3u 0 0.2n
echo vdd_v 1.8               >  settle.cfg
echo clock_period_s 31.25e-9 >> settle.cfg
echo tolerance 0.02          >> settle.cfg
echo final_window_s 0.5e-6   >> settle.cfg
echo enable_edges 2          >> settle.cfg
let isupply = -i(vdd)
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(en) isupply
.endc

.end
