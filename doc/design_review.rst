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
   R10   M1's gate resistance is budgeted for noise but is   moderate  A series gate resistance of 2.74 ohm, from 72 fingers of     ``noise`` bench at all four corners, and the
         in no simulated netlist, since the kit's model has            4.26 um contacted at both ends, sits at M1's gate in         width sweep of ``make pcno``, which scales it.
         rgatemod = 0.                                                 domira_analog and stays there with the extracted core.
   ====  ==================================================  ========  ===========================================================  ==============================================

R10 came from a second reading of the plan after the first review. Since the
core is simulated as drawn, ``replica_gate_on_vdd`` is a slip in the schematic
that LVS of the drawn core catches (signoff/domira_core.toml), and the fault
``source_via_one_half``, one half of M1 left off the S bus in the layout,
moves the drain current out of the mismatch row (signoff/domira.toml).

2. Review of the first landing
==============================

The landed schematic was reviewed by runs of its own benches and of independent
decks at the four corners, at crossing corners and through mode changes. The
findings below were each shown with a failing case.

.. table:: Findings on the first landing

   ====  ==================================================  ========  ===========================================================  ==============================================
   No.   Failing case                                        Severity  Fix                                                          Covering test or run
   ====  ==================================================  ========  ===========================================================  ==============================================
   R11   A re-enable 100 ns after READY settled 1.36 us      serious   M16 pulls X to VSS while EN is low, so a re-enable starts    ``wakeup`` bench at every corner. settle_us is
         after the second EN edge at ss_cold, because X                from the state of a cold wake-up (design_failures.rst, note  the worse of a cold wake-up and a re-enable
         kept its charge while only VB was pulled down.                6).                                                          100 ns after READY.
   R12   No power-on clear. With EN high while VDD ramps,    serious   POWER_GOOD from domira_bias (NOR of the start-up sense       ``startup`` bench (clear_width_ns, READY
         the sequencer's registers start unknown.                      node and inverted EN) is ANDed with EN as the clear. BYPASS  high at the end); reset test in the
                                                                       is held closed through the clear (note 12).                  ``sequencer`` bench.
   R13   The extracted core is simulated finger by finger,   moderate  Accepted. The compression sweep was cut to 15 steps of 30    CI wall time on eight cores, in the README.
         so the transient benches take 4 to 5.5 times as               ns, which halves its run. No corner or sample was dropped.
         long.
   R14   The powerdown bench leaves out the macro's kit      moderate  The RTL instantiates sky130_fd_sc_hd__dlclkp_1, and the      ``powerdown`` bench at ff_hot on the whole
         cells, and the RTL clock gate maps to a latch and             powerdown bench runs the flow's gate-level netlist as kit    macro, 1.18 uA; ``flow`` bench checks that
         an and2.                                                      cells with CLK running. CLK drives the gate directly.        the gate is kept.
   R15   The clock keeps running after READY, with 32 MHz    moderate  The clock gate's enable is the clear and not READY. CLK may  ``spur`` bench with 1 nH and 0.1 ohm leads:
                                                                       stop once READY is high (datasheet).                         -80.8 dBm at tt after READY, 15 to 17 dB
         harmonics in band.                                                                                                         below the bypass phase.
   R16   M2's peak drain-source voltage at the 1 dB point    moderate  No design change. The damped output network of R17 lowers    ``compression`` bench at every corner prints
         was 1.97 V at tt and 2.05 V at ff_hot, above the              the drain swing (1.93 V at ff_hot, core extracted).          vds_m2_peak_v. The absolute maximum RF input
         1.8 V device's rating near 1.95 V.                                                                                         belongs to the datasheet (signoff/pending).
   R17   S22 was -8.5 dB at 2.44 GHz at tt, and no row       moderate  RD (257 ohm res_high_po) across Ld, with CD, C1 and C2       ``sparam`` bench at every corner prints
         judged it.                                                    retuned on the extracted core. S22 is at most -10.58 dB in   s22_max_db, held by the s22_db stretch row and
                                                                       band at every corner (design_failures.rst, notes 7 and 8).   its [[goal]] of -10 dB.
   R18   The Q = 10 inductors carry no temperature           moderate  Both caveats are in the datasheet, section 11. With 0.3 %/K  ``make datasheet``, noise_r18 run at
         coefficient, and the kit's noise model has no                 on every coil, the ss_hot noise figure is 3.37 dB.           ss_hot, core extracted.
         induced gate noise.
   R19   mu was only 1.001 at 0.1 GHz, where both ports are  minor     The sparam bench prints mu_min beside k_min. With the core   ``sparam`` bench at every corner on the
         nearly lossless reflections.                                  extracted, mu is 1.0004 to 1.0006 at its least and K at      extracted core.
                                                                       least 10.0.
   ====  ==================================================  ========  ===========================================================  ==============================================

3. Review of the drawn core, the model, the logic and the datasheet
===================================================================

The landing with the core drawn, the model, the sequencer's bench and flow,
and the datasheet was reviewed by reading the layout scripts, the extracted
netlist and the benches, and by runs at the four corners and at crossing
corners. Each finding below was shown with a failing case. R24 and R25 concern
the model and stay open.

.. table:: Findings on the drawn core

   ====  ==================================================  ========  ===========================================================  ==============================================
   No.   Failing case                                        Severity  Fix                                                          Covering test or run
   ====  ==================================================  ========  ===========================================================  ==============================================
   R20   The mirror's diffusions had unequal lengths and     serious   Each row is five equal segments of 18 fingers (M1 M1 M3 M1   ``make stress`` at the four corners, table 3
         stand-off dummies, so the drawn SA and SB moved               M1, and M2 M2 M4 M2 M2 above), each ended by a dummy finger  below.
         I(M1)/(4 IREF) by 3.2 to 5.2%.                                abutted at the finger pitch.
   R21   IREF ran through single via cuts 2.1 to 2.9 times   serious   Via arrays on every DC path, sized from its worst current    Table 2 below, from the ``wakeup`` bench at
         over the kit's rating.                                        at ff_hot, with the rating and the count beside each stack.  ff_hot.
   R22   M1's gate stacks and the VCAS bars were fed         serious   Arrays of 9 via 1 and 4 via 2 cuts on each of M1's six      ``sparam`` and ``noise`` benches at the four
         through single cuts (gate resistance near 4.1 ohm,            gate stacks (3.03 ohm in the netlist, arithmetic beside      corners with 3.03 ohm, core extracted. The VCAS
         VCAS feed near 20 ohm and 65 pH).                             rgate). The VCAS bars are fed from both ends (1.4 ohm and 6  feed is an estimate that no run holds (section
                                                                       pH), and CVC lands at the row's right end.                   5).
   R23   The cascode node carried 161 fF of wiring.          moderate  A stacked-gate cascode in one diffusion was drawn and         CAS capacitance of the extraction, 161.2 fF
                                                                       refused by LVS (design_failures.rst, note 16). M2's strips   before and 137.4 fF after, D to CAS 59.3 and
                                                                       are trimmed to their via halves instead.                     28.6 fF.
   R24   The model's wake-up is fitted from a record that    serious   Open.                                                        signoff/pending, model_settle_fit.
         has not settled.
   R25   gain_error_db is measured on the fitted stimuli.    moderate  Open.                                                        signoff/pending, model_gain_held_out.
   R26   Two off PMOS with VDD across them leaked 0.18 uA    moderate  The power-good NOR and its series PMOS are gone, and the     ``powerdown`` bench at ff_hot prints analog_ua,
         each at ff_hot.                                               bypass inverter's PMOS M10 is 1 um long.                     clock_pin_ua, clock_gate_ua and logic_ua beside
                                                                                                                                    idd_ua, with a goal of 1 uA.
   R27   The crossing record predated the power-on clear.    moderate  The crossings are rerun with the wakeup and function         ``make crossings``, doc/crossings_table.rst.
                                                                       benches, and the table names its commit.
   R28   POWER_GOOD followed VDD below the start-up's        serious   POWER_GOOD is a copy of the bias loop's output current       ``startup`` bench (100 ns and 10 us ramps) with
         threshold, so READY rose twice on a supply ramp.              (25 uA) against weak pull-downs, gated by a supply           the gate-level sequencer as kit cells, rows
                                                                       comparator, cleared by EN low and held at VSS by a resistor  startup_ready_rises and startup_bypass_end;
                                                                       below every threshold.                                       ``make slow-ramp`` (100 us) outside CI.
   R29   After a short EN drop VB and X were part-          moderate  A start-up kick device lifts VCAS ahead of VB, so VB rises   ``wakeup`` bench with a 25 ns EN drop inside
         discharged, VB overshot to 1.15 V and settling                without overshoot. The discharge switches are wider and the  the bypass, goal wakeup_us at most 0.5 us.
         reached 0.93 to 0.98 us.                                      bypass gate is three copies.
   R30   The peak supply current after an edge was four      moderate  The overshoot's removal (R29).                               ``wakeup`` bench, stretch row
         times the settled current.                                                                                                 wakeup_peak_ratio with a goal under 2.
   R31   POWER_GOOD read good for 8 to 12 ns at each EN      minor     The current-based POWER_GOOD of R28, which falls within 1    ``startup`` and ``wakeup`` benches.
         rise.                                                         ns of EN.
   R32   At ss_cold on a 100 us ramp the clear ended at      serious   The supply comparator holds the clear until 0.56 of the      ``make slow-ramp`` at the four corners; the
         1.05 V, where the logic misses clock edges, and               supply passes an NMOS threshold (1.33 V at ss_cold). READY   ``sequencer`` bench's reset test prints
         BYPASS and READY ended both high.                             is the sequencer's one state bit and BYPASS its complement.  illegal_outputs.
   ====  ==================================================  ========  ===========================================================  ==============================================

The 100 us supply ramp takes about 20 minutes a corner, which would hold CI
past its half hour, so it runs outside CI (``make slow-ramp``, the
``startup_slow`` bench). It was run on this design one corner at a time with
``signoff sim signoff/domira.toml startup_slow``, core extracted and bias as a
schematic. The table gives its figures. The tt line comes from the same bench
on the circuit before the rows and the passives were redrawn, because the run
on this design was stopped by its 40-minute time-out while CI shared the cores.

.. table:: 100 us supply ramp with EN tied high

   =======  ===========  ===========  ================  ==================
   Corner   READY rises  BYPASS at    POWER_GOOD rises  Drain current at
                         the end      at VDD (V)        READY's rise (mA)
   =======  ===========  ===========  ================  ==================
   tt       1            0.00         1.22              1.16
   ss_hot   1            0.00         1.12              1.29
   ss_cold  1            0.00         1.33              1.26
   ff_hot   1            0.00         1.09              1.34
   =======  ===========  ===========  ================  ==================

4. Current in the drawn core
============================

Every DC path of the core was sized from its worst current at ff_hot (1.9 V,
125 C) against half the kit's ratings at 90 C, which give no figure at 125 C.
The currents come from the ``wakeup`` bench at ff_hot with a 0 V sense source
at each of the core's pins, on the schematic core, and the cuts were counted
in the GDS with KLayout.

.. table:: DC paths of the core

   =======  ========================  ======================================  =====================================  =====================================
   Path     Worst current (settled,   Cuts                                    Narrowest metal                        Kit rating at 90 C
            peak after a wake-up)
   =======  ========================  ======================================  =====================================  =====================================
   S        5.41 mA, 17.2 mA          200 via 1, 288 via 2, 429 via 3         40 metal 1 strips 0.26 um, metal 4     via 1 0.29 mA, via 2 and 3 0.48 mA
                                                                              strap 2.0 um                           a cut, metal 4 6.8 mA/um
   D        5.41 mA, 17.2 mA          200 via 1, 432 via 2                    40 metal 1 strips 0.26 um, metal 3     via 1 0.29 mA, via 2 0.48 mA a cut,
                                                                              bus 1.8 um                             metal 3 6.8 mA/um
   CAS      5.41 mA, 17.2 mA          180 via 1 from M1, 180 via 1 to M2      metal 2 sheet 9.6 um a column          via 1 0.29 mA a cut, metal 2
                                                                                                                     2.8 mA/um
   VDD      0.2 uA, 0.20 mA           1 via 1 and 1 via 2 a stub              metal 3 track 0.4 um                   via 1 0.29 mA, via 2 0.48 mA a cut,
                                                                                                                     metal 3 6.8 mA/um
   VSS      1.51 mA, 2.96 mA          50 via 1 at M3, 624 via 1 along the     metal 2 sheet 9.6 um, ring band        via 1 0.29 mA a cut, metal 1 and 2
                                      ring band                               metal 1 1.0 um                         2.8 mA/um
   IREF     1.37 mA, 1.42 mA          50 via 1 at M4's drains                 metal 2 track 1.2 um                   via 1 0.29 mA a cut, metal 2
                                                                                                                     2.8 mA/um
   ICAS     0.135 mA, 0.14 mA         2 via 1 at M5's gate stub               metal 2 track 0.4 um                   via 1 0.29 mA a cut, metal 2
                                                                                                                     2.8 mA/um
   VCAS     0, 0.47 mA (M7 with EN    31 via 1, 10 via 2, 10 via 3 and 3      metal 1 side strips 0.8 um, metal 5    via 1 0.29 mA, via 2 and 3 0.48 mA
            low)                      via 4 at each end                       rail and metal 4 strap 5.1 um          a cut, metal 1 2.8 mA/um
   =======  ========================  ======================================  =====================================  =====================================

The currents were taken before the bypass gate and the discharge switches were
widened, so the VCAS and VB discharge peaks with EN low are from the smaller
switches. The drain path's peak after a wake-up is now near 7.5 mA at ff_hot
(``wakeup`` bench), below the 17.2 mA that the S, D and CAS cuts carry.

The mirror ratio with each extracted finger's drawn SA and SB is printed by
``make stress`` beside the ratio without them, from a DC operating point with
the core extracted and the bias as a schematic. The table gives its figures on
this drawing, from the run at the commit that merged the power-on clear.

.. table:: Mirror ratio I(M1)/(4 IREF) with and without the drawn SA and SB

   =======  =======  =======  =============  ==========  ======
   Corner   ID       IREF     Without SA/SB  With SA/SB  Change
            (mA)     (mA)
   =======  =======  =======  =============  ==========  ======
   tt       3.973    1.022    0.9716         0.9718      +0.02%
   ss_hot   3.747    0.962    0.9736         0.9738      +0.02%
   ss_cold  2.877    0.740    0.9714         0.9715      +0.01%
   ff_hot   5.405    1.372    0.9851         0.9865      +0.14%
   =======  =======  =======  =============  ==========  ======

The same script on the previous drawing gave +3.2 to +5.2%, which reproduces
R20.

5. Open points
==============

R3 asked that ID1 / (N IREF) agree with 1 within 2%. On the schematic the
startup bench gave 0.975 at tt, 0.978 at ss_hot, 0.976 at ss_cold and 0.987 at
ff_hot, with VDS1 and VDS3 within 26 mV of each other. Most of that 2.5% offset
is the series resistance of the Ls model (0.66 ohm for Q = 10, which the lumped
model also carries at DC), whose 2.6 mV drop at 4 mA lowers M1's VGS. With the
core extracted the ratio is 0.972 at tt and lies between 0.961 and 0.993 over
the eleven crossing corners (``make crossings``), with the drain current read
in Ls, since RD takes a share of Ld's DC path. No row is affected, since the
startup and mismatch rows are met on the extracted core. R5 stays open until
the gate-level run exists.

The VCAS feed between CVC and M2's gate bars is estimated at 1.4 ohm and 6 pH
in the comments of spice/domira_analog.spice. Both ends of it are inside the
core, and the capacitance-only extraction leaves it out, so no run holds it.
The previous feed of about 20 ohm and 65 pH moved K from 10 to 6 and S22 at
ss_hot by 0.3 dB, so this one is expected to move them by a tenth of that
(scaled, not run). It is listed in signoff/pending as vcas_feed.
