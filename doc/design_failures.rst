.. ------------------------------------------------------------------
.. design_failures.rst : design failures met, with cause and fix
.. ------------------------------------------------------------------

========================
Domira design failures
========================

Each failure below was met on the schematic while the first cut was built.
The runs are ``signoff sim signoff/domira.toml BENCH`` at the corner named,
or a scratch copy of a bench with more nodes saved.

1. Wake-up overshoot of VB and X
================================

At tt, 20 ns after EN rose, the mirror input node IREF ran up to 1.7 V and
VB and X followed it to about 1.2 V. M1 then drew 18 mA, and X was still
2 mV above its final value at 1 us, so the drain current was 4% high there
and would have missed the 2% wake-up row.

The cause was the wide-swing mirror's start-up order. ICAS charged the 5 pF
VCAS decoupling from 50 uA, so the replica cascode M4 was still off when IREF
arrived, and IREF had nowhere to go but up. The first bypass gate (1 um and
2 um devices) was also too weak for X to follow VB down again.

ICAS was doubled to 100 uA (two PMOS units, and M5 at two fingers so that VCAS
is unchanged), and the bypass gate was made four times wider, with its
half-size dummies scaled with it. VB and X now agree within 0.1 mV when the
bypass opens, and the drain current is within 0.1% of final at 1 us.

2. Drain-current mismatch row missed at N = 8
=============================================

With the plan's mirror ratio of 8 (M3 of 9 fingers, 6.4 um2), 30 fixed-seed
samples at tt gave 3.89 to 4.60 mA with a sigma of 3.2%, so one sample missed
the 4.4 mA limit. Each sample was split into its IREF and its ratio
ID1 / (N IREF). The ratio had a sigma of 2.5% (about 2 mV of VT mismatch on
M3), and the failing sample was 3 sigma high in both the ratio and IREF.

N was lowered to 4 (M3 and M4 of 18 fingers, IREF near 1 mA, 0.9 mW more),
the beta multiplier's pair and mirror were doubled in area at the same W/L,
and IREF was recentred on a 4.0 mA drain current with the loop resistor. The
same 30 seeds now give 3.82 to 4.31 mA.

3. Mirror ratio 5% high at ff_hot
=================================

With M2 and M4 at L = 0.15 um, the ratio ID1 / (N IREF) was 0.995 at tt but
1.052 at ff_hot, where VDS1 sat 81 mV above VDS3. The cause was DIBL in M2,
whose drain sits near VDD while M4's drain sits at one VGS, so M2 needs less
VGS and its source rides higher. M2, M4 and the VCAS diode M5 were moved to
L = 0.25 um. VDS1 and VDS3 now agree within 25 mV at every corner, at a cost
of 0.13 dB of noise figure and 0.25 dB of gain.

4. Noise bench could not hold the source at 290 K
=================================================

The plan held the noise source resistor at 290 K with dtemp = 16.85 - T, but a
deck run by signoff is not told its temperature, and ngspice does not accept
TEMPER in an instance parameter (a test gave zero noise). The source and load
resistors are now noiseless, and the post script adds the source's 290 K share,
F = 1 + vn^2 / (4 k T0 Rs), where vn is the input-referred density.

5. Little settling margin at ss_hot
===================================

With the plan's 12 bypass clocks, the wakeup bench gave 0.93 us at ss_hot
against the 1 us row. At release VB was still 7.6 mV above its final value,
because the bias loop settles slowly after its start-up overshoot, and once the
bypass opens X can follow VB only through RB and CB (200 ns). The bypass was
lengthened to 16 clocks, so READY now rises 590 ns after EN, and the same bench
gives 0.56 us at ss_hot.
