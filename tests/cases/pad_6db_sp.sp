matched 6 dB resistive pad between two 50 ohm .sp ports
* ------------------------------------------------------------------
* pad_6db_sp.sp : known-answer S-parameters of a matched pad
* ------------------------------------------------------------------

* The ports are the only terminations, since each already holds 50 ohm.
* A voltage ratio of exactly 2 gives S21 = -6.0206 dB and S11 = 0.

.option num_threads=1

V1 in  0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50

R1 in  mid 16.666667
R2 mid 0   66.666667
R3 mid out 16.666667

.control
set num_threads=1
sp dec 500 100e6 10e9
let Rbase = 50
wrs2p sparam.s2p
.endc

.end
