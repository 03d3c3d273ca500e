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
   R5    The sequencer's clock keeps running in power-down,  serious   The sequencer's clock is stopped by a latch-based clock      ``powerdown`` bench at ff_hot with the flow's
         and seven kit flip-flops draw about 6.6 uA.                   gate while EN is low, and every register is cleared.         gate-level netlist as kit cells, CLK running.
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
   R15   The clock keeps running after READY, with 32 MHz    moderate  The clock gate's enable is the clear and not READY. CLK may  ``spur`` bench, 1 nH and 0.1 ohm on VDD and
         harmonics in band.                                            stop once READY is high (datasheet).                         VSS: with its drawn bias the macro oscillates
                                                                                                                                    there, so no spur figure is given.
   R16   M2's peak drain-source voltage at the 1 dB point    moderate  No design change. The damped output network of R17 lowers    ``compression`` bench at every corner prints
         was 1.97 V at tt and 2.05 V at ff_hot, above the              the drain swing (1.93 V at ff_hot, core extracted).          vds_m2_peak_v. The RF input rating, at ff_hot
         1.8 V device's rating near 1.95 V.                                                                                         only, is in the datasheet (section 4).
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
corners. Each finding below was shown with a failing case.

.. table:: Findings on the drawn core

   ====  ==================================================  ========  ===========================================================  ==============================================
   No.   Failing case                                        Severity  Fix                                                          Covering test or run
   ====  ==================================================  ========  ===========================================================  ==============================================
   R20   The mirror's diffusions had unequal lengths and     serious   Each row is five equal segments of 18 fingers (M1 M1 M3 M1   ``make stress`` at the four corners, table 3
         stand-off dummies, so the drawn SA and SB moved               M1, and M2 M2 M4 M2 M2 above), each ended by a dummy finger  below.
         I(M1)/(4 IREF) by 3.2 to 5.2%.                                abutted at the finger pitch.
   R21   IREF ran through single via cuts 2.1 to 2.9 times   serious   Via arrays on every DC path, sized from its worst current    Table 2 below, from the ``wakeup`` bench at
         over the kit's rating.                                        at ff_hot, with the rating and the count beside each stack.  ff_hot.
   R22   M1's gate stacks and the VCAS bars were fed         serious   Arrays of 9 via 1 and 4 via 2 cuts on M1's six gate stacks   ``sparam`` and ``noise`` benches at the four
         through single cuts (gate resistance near 4.1 ohm,            (3.03 ohm in the netlist, arithmetic beside rgate). The      corners with 3.03 ohm, core extracted. The
         VCAS feed near 20 ohm and 65 pH).                             VCAS bars are fed from both ends (1.4 ohm and 6 pH), and     VCAS feed is typed into a copy of the
                                                                       CVC lands at the row's end.                                  extraction by ``make route-runs`` (section 6).
   R23   The cascode node carried 161 fF of wiring.          moderate  A stacked-gate cascode in one diffusion was drawn and        CAS capacitance of the extraction, 161.2 fF
                                                                       refused by LVS (design_failures.rst, note 16). M2's strips   before and 137.4 fF after, D to CAS 59.3 and
                                                                       are trimmed to their via halves instead.                     28.6 fF.
   R24   The model's wake-up is fitted from a record that    serious   The bias delay, the settling time constant and both supply   ``model`` bench at the four corners, stretch
         has not settled.                                              currents come from a cold wake-up held 2 us with a 500 ns    row model_settle_error_pct, goal at most 10%.
                                                                       final window (model/domira_wake.sp). The re-enable of the
                                                                       same run is compared, never fitted.
   R25   gain_error_db is measured on the fitted stimuli.    moderate  gain_error_db is the worst of four tones that no parameter   ``model`` bench at the four corners, row
                                                                       was fitted from: -30 dBm at 2.40 and 2.48 GHz, and 2.44 GHz  model_gain_error_db, goal at most 0.2 dB.
                                                                       at P1dB - 10 dB and P1dB + 3 dB, each against a transistor
                                                                       transient. The model gained a fitted resonance and a clip
                                                                       after its tanh (doc/model.rst).
   R26   Two off PMOS with VDD across them leaked 0.18 uA    moderate  The power-good NOR and its series PMOS are gone, and the     ``powerdown`` bench at ff_hot prints analog_ua,
         each at ff_hot.                                               bypass inverter's PMOS M10 is 1 um long.                     clock_pin_ua, clock_gate_ua and logic_ua beside
                                                                                                                                    idd_ua, with a goal of 1 uA.
   R27   The crossing record predated the power-on clear.    moderate  The crossings are rerun with the wakeup and function         ``make crossings``, doc/crossings_table.rst.
                                                                       benches, and the table names its commit.
   R28   POWER_GOOD followed VDD below the start-up's        serious   POWER_GOOD is a copy of the bias loop's output current       ``startup`` bench (100 ns and 10 us ramps) with
         threshold, so READY rose twice on a supply ramp.              (25 uA) against weak pull-downs, gated by a supply           the gate-level sequencer as kit cells, rows
                                                                       comparator, cleared by EN low and held at VSS by a resistor  startup_ready_rises and startup_bypass_end;
                                                                       below every threshold.                                       ``make slow-ramp`` (100 us) outside CI.
   R29   After a short EN drop VB and X were part-           moderate  A start-up kick device lifts VCAS ahead of VB, so VB rises   ``wakeup`` bench with a 25 ns EN drop inside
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
``startup_slow`` bench). It was run one corner at a time with ``signoff sim
signoff/domira.toml startup_slow``, bias as a schematic. The ss_hot, ss_cold
and ff_hot lines come from the previous drawing of the core, as recorded at
commit 4e3783f. The tt line comes from the core with the tank and input feed
redrawn (commit 99191d8, core extracted, 17 minutes of CPU), and it gives the
same figures as a rerun of the previous drawing did.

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

4. Current in the drawn core and bias
=====================================

Every DC path of the core and the bias was sized from its worst current at ff_hot (1.9 V,
125 C) against half the kit's ratings at 90 C, which give no figure at 125 C.
The currents come from the ``wakeup`` bench at ff_hot with a 0 V sense source
at each of the core's pins, on the schematic core, and the cuts were counted
in the GDS with KLayout. The tank's rows give the RMS currents in Ld and CD at
the input 1 dB point at ff_hot, from the ``compression`` bench with the core
extracted (``signoff sim signoff/domira.toml compression --corner ff_hot`` at
commit 061b07f), where Ld's figure includes its DC current and CD's is
C dV/dt of D with CD's capacitance. The bias's rows come from a startup run at
ff_hot on the schematic, and their cuts are counted in the drawing script. The
kit gives via ratings as averages only.

.. table:: DC paths of the core and the bias

   =======  ========================  ======================================  =====================================  =====================================
   Path     Worst current (settled,   Cuts                                    Narrowest metal                        Kit rating at 90 C
            peak after a wake-up)
   =======  ========================  ======================================  =====================================  =====================================
   S        5.41 mA, 17.2 mA          200 via 1, 264 via 2, 444 via 3         40 metal 1 strips 0.26 um, metal 4     via 1 0.29 mA, via 2 and 3 0.48 mA a
                                                                              strap 2.0 um                           cut, metal 4 6.8 mA/um
   D        5.41 mA, 17.2 mA          200 via 1, 384 via 2, 65 via 3 into     40 metal 1 strips 0.26 um, metal 3     via 1 0.29 mA, via 2 and 3 0.48 mA a
                                      the hub                                 bus 1.8 um                             cut, metal 3 6.8 mA/um
   CAS      5.41 mA, 17.2 mA          180 via 1 from M1, 180 via 1 to M2      metal 2 sheet 9.6 um a column          via 1 0.29 mA a cut, metal 2 2.8
                                                                                                                     mA/um
   VDD      0.2 uA, 0.20 mA           1 via 1 and 1 via 2 a stub              metal 3 track 0.4 um                   via 1 0.29 mA, via 2 0.48 mA a cut,
                                                                                                                     metal 3 6.8 mA/um
   VSS      1.51 mA, 2.96 mA          50 via 1 at M3, 624 via 1 along the     metal 2 sheet 9.6 um, ring band metal  via 1 0.29 mA a cut, metal 1 and 2
                                      ring band                               1 1.0 um                               2.8 mA/um
   IREF     1.37 mA, 1.42 mA          50 via 1 at M4's drains                 metal 2 track 1.2 um                   via 1 0.29 mA a cut, metal 2 2.8
                                                                                                                     mA/um
   ICAS     0.135 mA, 0.14 mA         2 via 1 at M5's gate stub               metal 2 track 0.4 um                   via 1 0.29 mA a cut, metal 2 2.8
                                                                                                                     mA/um
   VCAS     0, 0.47 mA (M7 with EN    31 via 1, 10 via 2, 10 via 3 and 3 via  metal 1 side strips 0.8 um, metal 5    via 1 0.29 mA, via 2 and 3 0.48 mA,
            low)                      4 at each end, 9 via 4 at CVC           rail and metal 4 strap 5.1 um          via 4 2.49 mA a cut, metal 1 2.8
                                                                                                                     mA/um
   Ld       24.6 mA RMS at the 1 dB   81 via 4 along the hub, 162 via 3       hub of metal 4 and 5, 5.8 um           via 3 0.48 mA, via 4 2.49 mA a cut
            point, with 10.5 mA DC    under the VDD landing                                                          (average), metal 4 14.9 and metal 5
                                                                                                                     22.3 mA/um RMS
   CD       11.1 mA RMS at the 1 dB   81 via 4 along the hub, 162 via 3       CD's metal 4 bar in the hub, metal 3   as for Ld
            point                     under the VDD landing                   landing 8 um
   IREF in  1.37 mA                   1100 mcon and 520 via 1 on MPI's 20     metal 2 band 8.4 um to the edge        mcon 0.36 mA, via 1 0.29 mA a cut,
   the                                drain strips                                                                   metal 2 2.8 mA/um
   bias
   ICAS in  0.135 mA                  110 mcon and 24 via 1 on MPC's 2        metal 2 band 3.9 um                    as for IREF in the bias
   the                                drain strips
   bias
   VDD of   1.73 mA                   1430 mcon and 494 via 1 on 26 source    metal 3 strap 2.6 um                   mcon 0.36 mA, via 1 0.29 mA, via 2
   the                                strips, 75 via 2 onto the strap                                                0.48 mA a cut, metal 3 6.8 mA/um
   bias
   VSS of   0.22 mA                   24 via 1 onto the ring                  metal 1 ring 1.0 um                    via 1 0.29 mA a cut, metal 1 2.8
   the                                                                                                               mA/um
   bias
   =======  ========================  ======================================  =====================================  =====================================

The currents were taken before the bypass gate and the discharge switches were
widened, so the VCAS and VB discharge peaks with EN low are from the smaller
switches. The drain path's peak after a wake-up is now near 7.5 mA at ff_hot
(``wakeup`` bench), below the 17.2 mA that the S, D and CAS cuts carry.

The mirror ratio with each extracted finger's drawn SA and SB is printed by
``make stress`` beside the ratio without them, from a DC operating point with
the core extracted and the bias as a schematic. The table gives its figures on
this drawing, from ``make stress`` at commit 99191d8, which gave the same
figures as the run before the tank and the dummies were redrawn.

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
startup and mismatch rows are met on the extracted core. R5 is covered by the
``powerdown`` bench, which runs the whole macro at ff_hot with the flow's
gate-level netlist as kit cells and CLK running (0.814 uA in the CI run of
commit 0092a7a).

The VCAS feed between CVC and M2's gate bars lies inside the core, where the
capacitance-only extraction leaves it out and the analog level cannot reach
it. With CVC at the left end of the cascode row it is estimated at 1.5 ohm and
14 pH (spice/domira_analog.spice), and the route run of section 6 types it
into a copy of the extraction.

6. Review of the tank and the input feed
========================================

The redrawn core was reviewed by simulating single changes typed into copies
of its extracted netlist. The output tank was split by an unsimulated route,
the X route and the gate wiring cost noise figure, and Magic counted junction
area twice on nets with dummies. The findings below were each shown with a
failing case, and the core was drawn again.

.. table:: Findings on the redrawn core

   ====  ==================================================  ========  ===========================================================  ==============================================
   No.   Failing case                                        Severity  Fix                                                          Covering test or run
   ====  ==================================================  ========  ===========================================================  ==============================================
   R33   Ld landed 94 um from CD, RD and C1, on a metal 5    serious   The output column stands at the end of the D bus. M2's       ``sparam`` and ``noise`` at the four corners.
         route with single via 4 cuts. Inserted, it took               drains, CD, RD, C1 and the D pin meet on one hub of metal 4  ``make route-runs`` with the hub shorted and
         S21 at ss_hot from 11.62 to 10.45 dB.                         and 5, with a VDD landing for Ld beside the pin, and CD's    with the D bus inserted.
                                                                       second plate is VDD, so the tank closes at the coil. The
                                                                       hub's 0.10 ohm and 8.6 pH are simulated in the analog
                                                                       level.
   R34   The X route put 1.97 ohm and 21 pH in series with   serious   The X pin stands at CB's plate on a 2 x 8 um strap of metal  ``make route-runs`` with the strap shorted,
         Lg (+0.14 dB of noise figure at tt).                          3 and 4 (0.04 ohm, simulated). RB and the switches join the  and the ``noise`` bench at the four corners.
                                                                       plate on thin track.
   R35   The G bus ran 0.8 um from the S bus on metal 3 and  serious   The G bus stands 2 um below the S bus, off the S sheets.     Capacitances of G, X and S before and after,
         4, and ``make tune`` did not converge on the                  The tune steps on the whole Jacobian of Zin and prints the   below. ``make tune``.
         drawing.                                                      drawing's optimum. Lg and Ls stay frozen.
   R36   Dummies with every terminal on one signal net       moderate  Each dummy's gate and outer diffusion are on VSS, and the    Junction area of each net in the extraction
         doubled the junction area of S, D, X and IREF in              dummies are in the schematic. X stays doubled by the         against the drawn area, below.
         the extraction.                                               bypass's charge-compensation devices, which is listed in
                                                                       signoff/pending.
   R37   The tank's RF current crossed single via 4 cuts,    moderate  Via arrays on every tank connection. The compression bench   ``compression`` bench at every corner, the
         and no table held its current.                                prints the RMS currents in CD and Ld at the 1 dB point.      tank rows of the DC-path table (section 4).
   R38   ``make typical`` failed on a fresh clone, because   serious   Every design-run target builds what its benches include,     .ci/run, with the wall time of each command.
         it did not build the gate-level sequencer.                    and .ci/run runs ``make typical`` before ``make check``.
   ====  ==================================================  ========  ===========================================================  ==============================================

The X pin, the hub and the buses were estimated from the drawing with the
partial inductance of each strip and the kit's sheet resistances, and the
arithmetic stands beside each element in spice/domira_analog.spice. The hub
(0.10 ohm and 8.6 pH from the pins to CD) and the X strap (0.04 ohm) sit in
the analog level, so every bench simulates them. The D bus and the hub's foot
carry only M2's drain current and the VCAS feed joins two points inside the
core, so neither can stand in the analog level. ``make route-runs`` types
each into a copy of the extracted netlist, splitting the net between the
devices on either side, and runs the ``sparam`` and ``noise`` benches on it.
The analog-level routes are shorted in a copy for the same comparison. The
unchanged copy gives exactly the figures of the two benches. The table gives
the run on the drawing of commit d820a13 (core extracted).

.. table:: Routes outside the extraction, typed into copies of the extracted core

   ======  ==================  =======  ======  ========  ========  =====  =======
   Corner  Run                 R (ohm)  L (pH)  S21 (dB)  S22 (dB)  K      NF (dB)
   ======  ==================  =======  ======  ========  ========  =====  =======
   tt      as simulated        \-       \-      12.778    -18.28    23.94  2.287
   tt      D bus inserted      0.74     30      12.780    -18.28    23.93  2.287
   tt      VCAS feed inserted  1.5      14      12.798    -18.28    23.61  2.291
   tt      tank hub shorted    -0.10    -8.6    12.835    -17.13    23.73  2.285
   tt      X strap shorted     -0.04    0       12.782    -18.28    23.92  2.284
   ss_hot  as simulated        \-       \-      11.755    -11.05    26.42  3.119
   ss_hot  D bus inserted      0.74     30      11.757    -11.05    26.41  3.118
   ss_hot  VCAS feed inserted  1.5      14      11.774    -11.01    25.92  3.122
   ss_hot  tank hub shorted    -0.10    -8.6    11.838    -11.23    26.16  3.115
   ss_hot  X strap shorted     -0.04    0       11.759    -11.05    26.40  3.115
   ======  ==================  =======  ======  ========  ========  =====  =======

The same script on the previous drawing reproduced R33 (S21 at ss_hot 10.455
dB with the 94 um route, against 11.620 dB) and gave S21 at ss_hot 11.464 dB
and a noise figure at tt of 2.423 dB with the X route of R34. On this drawing
the D bus and the VCAS feed move S21 by at most 0.02 dB and K by 0.5, and the
tank hub costs 0.08 dB of S21. The VCAS feed has therefore left
signoff/pending.

The capacitance of G, X and S to the other nets in the extraction before the
redraw (commit 4e3783f) and after it (commit 1296a3d, the drawing kept) is
given below, in fF.

.. table:: Extracted capacitance of the input nets (fF)

   =====  ======  =====  =====  ======  =====  ====  ======  =====  =============================================
   Net    Total   to S   to G   VSS     CAS    VCAS  RF_IN   VB     Others
   =====  ======  =====  =====  ======  =====  ====  ======  =====  =============================================
   G      90.27   39.49  \-     23.61   18.25  7.58  \-      \-     IREF 1.04, MIR 0.19, D 0.12
   G new  85.93   22.89  \-     38.55   16.00  7.44  \-      \-     IREF 0.78, RF_OUT 0.22
   X      584.95  \-     \-     95.84   \-     0.51  461.90  20.65  VDD 2.73, ENB 1.73, BYPASSB 0.93, BYPASS 0.63
   X new  591.01  \-     \-     101.84  \-     0.52  462.05  20.56  the same four
   S      124.85  \-     39.49  19.72   65.05  0.45  \-      \-     IREF 0.11
   S new  103.64  \-     22.89  15.37   64.59  0.45  \-      \-     IREF 0.24, MIR 0.10
   =====  ======  =====  =====  ======  =====  ====  ======  =====  =============================================

G to S fell by 16.6 fF, but G to VSS rose by 14.9 fF, because the bus and the
longer gate strips now stand over field (design_failures.rst, note 27). On
this drawing ``make tune`` converges in one step and prints an optimum of Lg
9.149 nH and Ls 0.412 nH for a 50 ohm input at tt, against the frozen 8.998
and 0.463 nH. There the noise figure is 2.283 dB against 2.287 dB frozen, S21
13.06 against 12.78 dB, and S11 at 2.44 GHz -57.1 against -27.0 dB, so the
frozen match costs the drawing 0.004 dB of noise figure.

Every dummy of the matched rows now has its gate and outer diffusion on VSS,
so no device but the bypass's charge-compensation pair has every terminal on
one signal net. The table gives the summed junction area (AS + AD) of each
net in the extracted netlist against the diffusion drawn on that net, in
um2.

.. table:: Junction area in the extraction against the drawn area (um2)

   ======  ===================  ==============  ===================  ==============
   Net     Extracted, 4e3783f   Drawn, 4e3783f  Extracted, 1296a3d   Drawn, 1296a3d
   ======  ===================  ==============  ===================  ==============
   S       125.50               66.80           56.23                56.23
   D       111.19               59.30           49.42                49.42
   IREF    27.80                14.82           12.35                12.35
   X       38.86                22.04           38.86                22.04
   ======  ===================  ==============  ===================  ==============

X keeps its excess because M14 and M15, the half-size copies that take back
the bypass gate's charge, have source and drain on X by function, and Magic
gives one copy of each the whole of X's n and p diffusion as its source area.
The excess is 16.8 um2 of junction at X, which makes the simulated figures
pessimistic. It is listed in signoff/pending.

The project's goals for this drawing are S21 of at least 11.9 dB at every
corner, S22 of at most -11 dB and a noise figure of at most 2.2 dB at tt. S22
is met (-11.05 dB at ss_hot). S21 at ss_hot (11.755 dB) and the noise figure
at tt (2.287 dB) are not, after three recorded attempts each
(design_failures.rst, notes 28 and 30), and both stand in signoff/pending
with their best figures.

7. The drawn bias
=================

The bias is drawn in Magic by layout/domira_bias.tcl, 158.7 x 98.4 um, with a
p-tap ring on VSS, n-well ties on every well and the PMOS rows apart from the
NMOS. Its matched devices stand in four rows, each of kit devices with one
dummy finger abutted at the finger pitch at every diffusion end, and every
dummy's gate and outer diffusion on its row's supply. The rows are listed
below, left to right.

.. table:: Matched rows of the bias

   ===========  ============================================  ==================  ==============================================
   Row          Segments                                      Fingers (W x L um)  Reason
   ===========  ============================================  ==================  ==============================================
   NMOS loop    MN3 MN1 MN2 MN2 MN1 MN3, two fingers each     9.9 x 5 (MN1,       MN1, MN2 and MN3 share ng and VSS, so every
                                                              MN2), 12.375 x 5    finger sees the same SA and SB.
                                                              (MN3)
   PMOS pair    MP2 MP2 | MP1 | MP2 MP2, four fingers each    14.8 x 3.5          MP2 sits in its own wells at rs, so it cannot
                                                                                  share a diffusion with MP1.
   Output       one diffusion of 46 fingers, by drain strip   20 x 2              MP3 at the centre, MPC either side, MPI
                MPI x5, MPC, MPI x5, MP3, MPI x5, MPC, MPI                        between them.
                x5
   ===========  ============================================  ==================  ==============================================

``make stress`` writes each extracted finger's drawn SA and SB onto a copy of
the extracted bias and prints the bias currents with and without them, from
a DC operating point with the core extracted (commit e74fb05). With the loop
rows first drawn as an A B B A pair and a separate MN3, and the PMOS pair's
segments of unequal length, IREF moved by -1.8 to -3.3% (design_failures.rst,
note 38). With the equal segments the loop rows move IREF by under 0.12% at
every corner, and what remains comes from the output row, where MPI's fingers
run from 2.6 to 105.6 um from the diffusion's ends while MP3's stand near the
middle. It is within 1% at three corners and 1.14% at ss_cold, and the drain
current moves with it.

.. table:: Bias currents without and with the drawn SA and SB

   =======  ========  ========  ========  ========  ========  ========  ======
   Corner   IREF      ICAS      ID        IREF      ICAS      ID        IREF
            without   without   without   with      with      with      change
            (mA)      (uA)      (mA)      (mA)      (uA)      (mA)
   =======  ========  ========  ========  ========  ========  ========  ======
   tt       1.0214    101.01    3.970     1.0308    101.28    4.005     +0.92%
   ss_hot   0.9625    94.02     3.748     0.9704    94.22     3.778     +0.81%
   ss_cold  0.7405    73.44     2.878     0.7490    73.65     2.909     +1.14%
   ff_hot   1.3691    134.63    5.395     1.3794    134.95    5.434     +0.75%
   =======  ========  ========  ========  ========  ========  ========  ======

The extraction holds 145 devices, of which netgen merges the parallel fingers
and series pieces into the schematic's 42. Because parallel fingers are
merged, LVS compares total width and not the finger count, so a finger count
that differs from the schematic's passes. The thin resistors RNB, RDA, RDB and
RPG are drawn as straight pieces of 22.5 to 28.5 um in series, and each
piece brings its own heads and length offset in the kit's model, so RNB and
RPG simulate about 6% high at nominal and the power-good divider's tap moves
by about 0.3% (arithmetic from the model's head and body terms). The eight dummies of MP2's
segments have their gates, sources and drains on rs, which is also their
well, so Magic gives rs 145.9 um2 of junction against 85.8 um2 drawn. rs is a
DC node of the loop, and the excess makes the simulated wake-up slightly
pessimistic. It is listed in signoff/pending.

The bias's own configuration, signoff/domira_bias.toml, checks the drawing
with DRC in KLayout and Magic and LVS, and runs the locked startup row with
the bias extracted and the core as its schematic: 3.971 mA at tt (``signoff
sim signoff/domira_bias.toml startup --corner tt``), against 3.975 mA on the
schematic before the drawing. Its planted fault, output_strip_on_iref, puts
one of MPC's drain strips on the IREF band, which LVS refuses (MPI 840 um
against 800 um). In signoff/domira.toml both blocks are now simulated as
extracted. The wake-up then settles 23 ns later at ss_cold (0.508 us, over the
project's 0.5 us goal, design_failures.rst, note 40), and the schematic fault
startup_not_gated was moved into the bias's layout script (note 39).

8. Review of the datasheet against the drawn macro
==================================================

Four statements of the README and the datasheet were checked against runs of
the macro with the core and the bias drawn. The cases behind the row below
are in design_failures.rst, notes 41 to 43.

.. table:: Findings on the datasheet

   ====  ==================================================  ========  ===========================================================  ==============================================
   No.   Failing case                                        Severity  Fix                                                          Covering test or run
   ====  ==================================================  ========  ===========================================================  ==============================================
   R39   The RF input rating, the power-down shares and      serious   Each stated with its conditions; spur table withdrawn.       ``compression`` at ff_cold, ``spur`` at tt.
         stability claimed more conditions than their runs
         held; supply inductance makes the macro oscillate.
   ====  ==================================================  ========  ===========================================================  ==============================================
