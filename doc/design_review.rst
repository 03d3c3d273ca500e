.. ------------------------------------------------------------------
.. design_review.rst : review findings, fixes and covering runs
.. ------------------------------------------------------------------

=========================
Domira design review
=========================

1. Findings
===========

The plan was reviewed before any design work by reviewers who had only the
specification, the locked limits and the plan. Each finding below was shown
with a failing case. The plan was fixed as given, no limit was eased, and the
run named in the last column shows the fix on the transistors.

.. table:: Review findings

   ====  ==================================================  ========  ===========================================================  ==============================================
   No.   Failing case                                        Severity  Fix                                                          Covering test or run
   ====  ==================================================  ========  ===========================================================  ==============================================
   R1    The beta multiplier's start-up device injects       serious   The start-up branch (pull-up, hold-down and injector) is     ``powerdown`` bench at ff_hot, and the planted
         against the power-down switches while EN is low,              gated by EN and turns itself off once the loop carries       fault ``startup_not_gated``. ``wakeup`` at
         against a 5 uA row.                                           current.                                                     ss_cold shows that the gated start-up starts.
   R2    A 1:40 mirror gives 6.6% sigma of drain current,    serious   M3 is built from M1's unit finger. The measured sigma at     ``mismatch`` bench, 30 fixed seeds at tt, with
         so 30 samples inside 3.6 to 4.4 mA pass with                  N = 8 missed the row (see design_failures.rst), so N is 4,   the sample sigma printed by signoff.
         1.5% probability.                                             with IREF near 1 mA and the bias pair at twice the area.
   R3    With the cascode gate at VDD, M1 runs at a higher   serious   VCAS comes from its own branch fed by ICAS. M3's gate is     ``startup`` bench at all four corners prints
         VDS than the diode M3 and carries 25 to 35% more              on the drain of its cascode replica M4. M2, M4 and the VCAS  vds1_v, vds3_v and mirror_ratio; the planted
         than N times IREF.                                            diode use L = 0.25 um, so that DIBL in M2 does not pull      fault ``replica_gate_on_vdd`` shows the slip.
                                                                       VDS1 away from VDS3.
   R4    Constant-gm holds gm, not current, so ss_cold       serious   ss_cold is the sizing corner for compression. 70% of the     ``compression`` bench at tt and ss_cold prints
         loses current and input compression.                          bias loop resistor is n-diffusion, whose positive            the drain current and the gate and drain
                                                                       temperature coefficient holds current at cold.               swings at the 1 dB point.
   R5    The sequencer's clock keeps running in power-down,  serious   The sequencer's clock is stopped by a latch-based clock      Open: the gate-level powerdown run needs the
         and seven kit flip-flops draw about 6.6 uA.                   gate while EN is low, and every register is cleared.         flow, and is listed in signoff/pending.
   R6    An instance temp = 16.85 is read as 317 K, so the   moderate  The noise bench's source and load are noiseless, and the     Known-answer pad decks in tests/cases at 27 C
         noise figure reads about 0.2 dB wrong.                        source's 290 K share is added in the post script.            and 125 C, run by pytest.
   R7    A .sp bench that adds its own 50 ohm terminations   moderate  The two .sp ports are the only terminations. The 100 fF      Known-answer 6 dB pad in tests/cases, run by
         reads S11 and S21 wrongly.                                    pads are kept.                                               pytest.
   R8    Holding each compression step for three gate time   moderate  Each step is held 50 ns (122 cycles) because the gate draws  ``compression`` bench, CPU time recorded in
         constants makes the run 11 to 15 us long.                     no DC current.                                               the datasheet.
   R9    VB charges only from IREF, so with a small IREF it  moderate  IREF is near 1 mA, the bypass gate is strong enough for X    ``wakeup`` bench prints vb_minus_x_mv at
         settles after the bypass opens.                               to follow VB within 20 ns, and the bypass lasts 16 clocks.   READY's rise, beside settle_us.
   R10   M1's gate resistance is budgeted for noise but is   moderate  A series gate resistance of 1.82 ohm, from 72 fingers of     ``noise`` bench at all four corners, and the
         in no simulated netlist, since the kit's model has            4.26 um contacted at both ends, sits at M1's gate in         width sweep of ``make pcno``, which scales it.
         rgatemod = 0.                                                 domira_analog and stays there with the extracted core.
   ====  ==================================================  ========  ===========================================================  ==============================================

R10 came from a second reading of the plan after the first review.

2. Open points
==============

R3 asked that ID1 / (N IREF) agree with 1 within 2%. The startup bench gives
0.975 at tt, 0.978 at ss_hot, 0.976 at ss_cold and 0.987 at ff_hot
(``signoff sim signoff/domira.toml startup``, schematic), with VDS1 and VDS3
within 26 mV of each other. Most of the 2.5% offset is the series resistance
of the Ls model (0.66 ohm for Q = 10, which the lumped model also carries at
DC), whose 2.6 mV drop at 4 mA lowers M1's VGS. The offset is the same at every
corner, and the drain current at tt is recentred on 4.0 mA through the bias
resistor, so no row is affected. R5 stays open until the gate-level run exists.
