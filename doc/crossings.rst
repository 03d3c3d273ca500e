.. ------------------------------------------------------------------
.. crossings.rst : short benches at the crossing corners
.. ------------------------------------------------------------------

==========================
Domira crossing corners
==========================

1. Corners
==========

Domira is signed off at tt (1.8 V, 27 C), at ss with resistors and capacitors
high at 1.7 V and both ends of the temperature range (ss_hot, ss_cold), and at
ff with resistors and capacitors low at 1.9 V and 125 C (ff_hot). These four
corners pair the slow and fast process corners with the supply and passives
that usually make each worst. The specification's ranges (1.7 to 1.9 V, -40 to 125 C,
every process corner of the kit, resistors and capacitors high or low) also
allow the crossings between them, and the short benches are run once at eleven
of these, outside CI.

The choice follows from how the bias sets the current. The beta multiplier in
domira_bias degenerates its PMOS side with a res_high_po and a res_generic_nd
resistor in series, so IREF, and with it the drain current of M1 (four times
IREF), falls as the resistor corner rises and as the temperature falls. The
signal path is NMOS only (M1, M2), while the loop's mirror and start-up
pull-up are PMOS. The MIM capacitors set the output resonance with Ld and the
DC block ahead of Lg.

The crossings and the reason for each are listed below.

.. table:: Crossing corners

   ==============  =======  =====  ======  =====  ==========================================================
   Corner          Process  VDD    Temp    R/C    Reason
                            (V)    (C)
   ==============  =======  =====  ======  =====  ==========================================================
   ss_cold_hv      ss       1.9    -40     high   Slow and cold at the high supply, which the ss sign-off
                                                  corners never reach. Low bias current with the most
                                                  voltage across M2 and the power-down switches.
   ff_hot_lv       ff       1.7    125     low    Fast and hot at the low supply. Most bias current with
                                                  the least headroom for the drain swing (compression).
   ff_cold         ff       1.9    -40     low    Fast and cold. Highest fT and gain, which tests the
                                                  stability factor and the real part of the input
                                                  impedance (wT Ls).
   sf_hot          sf       1.7    125     high   Slow NMOS in the signal path at its lowest mobility, with
                                                  the low supply and high resistors. Least gain and most
                                                  noise expected.
   sf_cold         sf       1.7    -40     high   Slow NMOS at its highest threshold with a fast PMOS loop,
                                                  high resistors and the low supply. Least bias current,
                                                  so the hardest start-up and the slowest wake-up.
   fs_hot          fs       1.9    125     low    Fast NMOS with a slow PMOS loop, hot, at the high supply.
                                                  Most current and power, and the leakiest NMOS switches
                                                  with EN low.
   fs_cold         fs       1.7    -40     low    Slow PMOS at cold and the low supply, where the loop's
                                                  PMOS mirror and start-up pull-up are weakest.
   ss_hot_rclow    ss       1.7    125     low    Passives low against slow transistors, hot. The output
                                                  resonance moves up while gm is least.
   ss_cold_rclow   ss       1.7    -40     low    The same at cold, where the ss threshold is highest.
   ff_hot_rchigh   ff       1.9    125     high   Passives high against fast transistors, hot. The output
                                                  resonance moves down and the high resistors cut the
                                                  bias current, while fast devices leak most.
   ff_cold_rchigh  ff       1.9    -40     high   The same at cold, where fast transistors give the most
                                                  gain against a detuned output.
   ==============  =======  =====  ======  =====  ==========================================================

The corners are defined in crossings/domira_crossings.toml. It includes
signoff/domira.toml, so the benches and rows are those of sign-off, and it adds
only corners. It lies outside signoff/ so that CI never runs it.

2. Benches
==========

Each crossing runs the short benches of each block, as listed below. Every
figure comes from the amplifier with domira_core and domira_bias extracted
from their layouts (capacitance only), as in sign-off.

.. table:: Benches run at each crossing

   ===========  ===================================  ===========================================
   Bench        Circuit                              Rows read
   ===========  ===================================  ===========================================
   sparam       domira_analog                        S21, S11 (K, S22 and IDD as supporting figures)
   noise        domira_analog                        noise figure
   compression  domira_analog                        input P1dB
   powerdown    domira, EN low, CLK running          supply current with EN low
   wakeup       domira, sequencer acting             settling after EN, supply power
   function     domira, sequenced wake-up and tone   transducer gain
   ===========  ===================================  ===========================================

The startup benches are not run at the crossings. They run two macros with the
sequencer as kit cells on supply ramps of 100 ns and 10 us (and one on a ramp
of 100 us), which takes about 11 minutes a corner for the short ramps and 20
for the long one, and they are run at the four sign-off corners in CI. The
mismatch row is a 30-sample statistic that the specification gives at typical.

The supply power row binds only at tt and the power-down row only at ff_hot.
At the crossings both are printed for information, with signoff's verdict
against the same limit in parentheses.

3. Results
==========

The table is written by ``make crossings`` (scripts/crossings.py), which runs
``signoff sim`` once for each corner with all six benches on two cores, four
corners at a time, reads
the figures and row verdicts that it prints, and rewrites the file below. The
tt line repeats the reference corner in the same run. The command, the commit
and the wall time are given in the generated text.

.. include:: crossings_table.rst

4. Reading
==========

Every binding row is met at every crossing, and no block stops working. The
notes below give the figures nearest their limits and what sets them, all from
the run in section 3 (core with its passives and the bias extracted from their
layouts).

The lowest S21 is 11.53 dB at ff_hot_rchigh and 11.83 dB at sf_hot, where the
capacitors are high and the devices hot, and the function bench's gain after a
sequenced wake-up follows S21 within 0.03 dB at every corner. The output
network is damped by RD, so its resonance moves with the MIM corner without
leaving the band, and S22 is no worse than -11.3 dB in band at any crossing.
K is at least 21.0 (ff_cold). The noise figure is highest at the hot corners
(3.06 dB at ff_hot_rchigh and 3.05 dB at sf_hot). The lowest P1dB is -10.7 dBm
(ss_cold_rclow), 11.3 dB above the -22 dBm row.

The latest settling is 0.45 us at sf_hot against the 1 us row, the worst of a
cold wake-up, a wake-up after a 25 ns EN drop inside the bypass and a re-enable
100 ns after READY. The peak supply current after any EN edge is at most 1.14
times the settled current (sf_cold) and at most 7.5 mA (fs_hot), and READY
rises 590 to 652 ns after EN.

The supply power reaches 13.49 mW at fs_hot, against the 15 mW limit that binds
at tt only. The current with EN low, on the whole macro with the sequencer as
kit cells and CLK running, reaches 0.81 uA at ff_hot_rchigh, against the 5 uA
limit that binds at ff_hot only.

5. Not covered
==============

The startup and mismatch benches are not run at the crossings (section 2).
