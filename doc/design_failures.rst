.. ------------------------------------------------------------------
.. design_failures.rst : design failures met, with cause and fix
.. ------------------------------------------------------------------

========================
Domira design failures
========================

Notes 1 to 5 were met on the schematic while the first cut was built, notes 6
to 13 while the core was repaired, drawn and extracted and the sequencer was
added, notes 14 to 23 while the core was redrawn with its passives and the
power-on clear was rebuilt, notes 24 and 25 in the design runs on that
drawing, notes 26 to 30 while the tank and the input feed were redrawn, and
notes 31 to 40 while the bias was drawn and the model was refitted. The runs are ``signoff sim signoff/domira.toml
BENCH`` at the corner named, or a scratch copy of a bench with more nodes
saved.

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

6. Late settling after a short power-down
=========================================

With EN low only VB was pulled to VSS. X carries CB (about 10 pF) and is tied
to VB through RB alone while the bypass is open, so in 100 ns of EN low it
fell only from 0.845 V to 0.64 V at ss_cold (RB CB is over 200 ns). On
the next rising edge the bias start-up drove IREF to 1.67 V and VB to 1.13 V
before the bypass closed, 90 ns after EN. Closing it joined VB to an X that
still held 0.69 V, and the shared charge left X at 0.99 V, 0.14 V above its
final value. M1 drew 11.4 mA. The excess charge on CB could then leave only
through RB, because the bypass gate hardly conducts at ss_cold with both of
its terminals near 0.9 V. X was still 13 mV high when the bypass opened, and
the supply current entered the 2% band 1.21 us after the second edge.

M16 (nfet, W = 1 um, L = 0.15 um, gate on ENB) now pulls X to VSS while EN is
low. X falls below 30 mV within 50 ns, so a re-enable starts from the state of
a cold wake-up. The wakeup bench was changed to cover this case. In one
transient EN rises from cold and is held for 2 us, is low for 100 ns, rises,
falls again 6.5 ns after READY, and rises after another 100 ns. settle_us is
the worse of the first (cold) and the last (re-enable) edge, each judged
against its own settled current, and the bench prints the peak supply current
after every edge.

The table below compares the re-enable before and after M16. The figures are
from ``signoff sim signoff/domira.toml wakeup`` on the schematic, and the
runs without M16 are the same decks with M16 removed from the netlisted core.

.. table:: Re-enable with and without M16

   ========  ==================  ================  ==================  ================
   Corner    Settling, no M16    Settling, M16     Peak current,       Peak current,
             (us)                (us)              no M16 (mA)         M16 (mA)
   ========  ==================  ================  ==================  ================
   tt        0.387               0.352             18.6                12.1
   ss_hot    0.577               0.561             16.0                14.7
   ss_cold   1.212               0.186             13.1                4.0
   ff_hot    0.322               0.311             19.4                16.8
   ========  ==================  ================  ==================  ================

The cold wake-up is unchanged at 0.337, 0.562, 0.401 and 0.304 us, so
settle_us is now 0.352, 0.562, 0.401 and 0.311 us at the four corners.

7. Output match goal out of reach at the capacitor corners
==========================================================

S22 was -8.1 dB at tt and -5.7 dB at ff_hot over 2.40 to 2.48 GHz, against a
goal of -10 dB at every corner. CD, C1 and C2 were swept on the sparam bench's
netlist at the four corners (11,025 square sizes, CD from 0 to 50 um, C1 from
16 to 90 um and C2 from 0 to 60 um, then finer steps about the best). The best
worst-corner S22 was -6.7 dB (CD, C1 and C2 of 30, 29.5 and 16.5 um), with
-10.4 dB at tt. The same network with the nominal MIM density gives -10.2 dB
at ss_hot and -10.6 dB at ff_hot, so the cause is the MIM spread of about
11.5% at the capacitor corners. Ld is fixed at 1.5 nH with a Q of 10, and every
capacitor of the tank and the match is a MIM, so the whole output network moves
by about 5.5% in frequency, more than its loaded Q near 5 leaves room for.

A better match also loads the drain with a higher resistance. The table below
gives the sparam and compression benches on the schematic with the old values
and with the best retune.

.. table:: Output network retune, old values and best retune

   ========  =================  =================  ================  ================
   Corner    S22 worst in band  S21 (dB)           Input P1dB (dBm)  M2 peak VDS at
             (dB)                                                    the 1 dB point (V)
   ========  =================  =================  ================  ================
   tt        -8.14 / -10.41     15.76 / 16.07      -10.11 / -10.23   1.969 / 2.050
   ss_hot    -6.73 / -6.69      14.54 / 14.61      -10.26 / -10.29   1.674 / 1.715
   ss_cold   -6.75 / -6.71      15.01 / 15.07      -11.08 / -11.09   1.821 / 1.862
   ff_hot    -5.73 / -6.74      15.31 / 15.67      -9.08 / -9.25     2.037 / 2.153
   ========  =================  =================  ================  ================

The retune gains 1 dB of worst-corner S22 and still misses the goal by 3.3 dB,
while M2's peak VDS, already above the 1.95 V that the 1.8 V device tolerates at
tt and ff_hot, rises by 0.08 V and 0.12 V there. The old values (26.3, 41.7 and
24.3 um) were kept at that point. Meeting the goal needs an output network
whose centre does not follow the MIM density, or a lower loaded Q, and not only
new capacitor sizes. Note 8 gives the lower-Q network that was then taken.

8. Stability factor below 1 with the core extracted
===================================================

With the first extraction of the core, K fell below 1 above about 6.3 GHz at
every corner, to -3.16 at tt and -4.25 at ss_hot at 10 GHz, where the magnitude of S22 was
1.0009 (``signoff sim signoff/domira.toml sparam``, core extracted). The
schematic had given K above 8. The cause is the 59 fF that the extraction finds
between D and CAS, from M2's interleaved drain and source metal. Through M2's
gm and the capacitance at CAS this coupling gives the drain a negative
conductance of about 1.3 mS at 10 GHz, while the tank there is a nearly
lossless MIM. A scratch deck with that one capacitor removed gave K of 7.8 at
least.

The tank's Q was lowered instead. A metal resistor in series with CD restored K,
but it rises 31% at 125 C, and for S22 of -10 dB at every corner it left S21 at
10.5 dB at ss_hot. A res_high_po across Ld (RD, w = 2.85 um, l = 1.0 um, 257 ohm
at tt) does the same damping with a resistance that rises at the high-resistor
corners, where the gain is least. With RD and CD, C1 and C2 of 29.3, 34.4 and
16.9 um (retuned at the four corners on the extracted core), K is at least 10.0,
S22 at most -10.58 dB and S21 at least 11.89 dB (ss_hot), so the S22 goal of
note 7 is met. The cost is 1.8 to 2.6 dB of gain against the undamped network.

9. First drawing of the core
============================

Three faults were met while the core was drawn, each found by the sign-off's
DRC or LVS on ``signoff run signoff/domira_core.toml``.

.. table:: Layout faults met on the first drawing

   =========================================  ===========================================================
   Fault                                      Fix
   =========================================  ===========================================================
   Latch-up distance (LU.2) among the small   Tap columns among the small devices and a p+ tap strip over
   devices and over the M2 row                the M2 row
   Metal 1 minimum area on M5's lone gate     Full gate bars drawn on M5
   contact
   A p+ tap inside the PMOS well, which LVS   The well is closed before any NMOS or tap is placed
   read as VDD shorted to VSS
   =========================================  ===========================================================


10. Drain current read low once RD was added
============================================

The mismatch, startup and compression benches read M1's current in Ld. Ld's
model carries its 2.3 ohm of series resistance at DC, so RD across it takes
about 0.9% of the drain current, and the startup bench's mirror ratio fell from
0.975 to 0.963 at tt with no change in M1. The benches now read the current in
Ls, which carries M1's source current alone, and the ratio is 0.972 at tt with
the core extracted.

11. Planted drain-current fault no longer reached
=================================================

Once domira_core was simulated as drawn, the fault ``replica_gate_on_vdd``, a
patch to the core's schematic, no longer reached any bench of
signoff/domira.toml, and the first CI run reported it uncaught. The schematic
slip is now planted in signoff/domira_core.toml, where LVS catches it, and the
drain-current fault of the amplifier is a layout slip, ``source_via_one_half``,
which leaves one half of M1 without its via row to the S bus and brings the
drain current to about 2 mA in the mismatch row.

12. Power-on clear delayed the bypass
=====================================

The power-on clear made the sequencer's clear EN and POWER_GOOD, and POWER_GOOD
rises only once the bias loop carries current, about 100 ns after EN. The
bypass then closed three clocks after POWER_GOOD instead of three clocks after
EN. By then the start-up had charged VB to 1.25 V while X, behind RB, was still
near 0.1 V, and after the charge was shared the two climbed to their final
0.84 V only as fast as the bias loop recovered from its start-up. The supply
current at ss_cold was within 2% only 0.80 us after EN, against 0.40 us with
the old clear (wakeup bench, schematic core, ss_cold).

The sequencer now holds BYPASS closed through the clear, so VB and X charge
together from the moment IREF flows, and counts its 16 clocks after
POWER_GOOD. The current overshoots (peak 5.8 mA at ss_cold, 14.8 mA at ss_hot)
but settles in 0.70 us at ss_cold, 0.56 us at ss_hot and 0.32 us at ff_hot
on the schematic core, and in 0.74 us at ss_cold with the core extracted.

13. Function bench refused a later READY
========================================

The function bench gives no gain unless READY rises 400 ns before its window,
which opens 1 us after EN. Once the count started at POWER_GOOD, READY rose 621
ns after EN at tt and 652 ns at ss_cold, and the bench printed no gain at any
corner. The guard is now 250 ns, so READY may come up to 750 ns after EN. The
supply current is still held to 2% by 1 us after EN by the wakeup bench.

14. Dummy fingers of the segmented rows
=======================================

The rows were redrawn as five segments of 18 fingers each, with a dummy
finger at each end. Three faults were met on ``signoff run
signoff/domira_core.toml`` and the sparam bench.

.. table:: Faults met on the dummy fingers

   ===============================================  ===========================================================
   Fault                                            Fix
   ===============================================  ===========================================================
   Dummies with their gate on VSS over S or CAS     Each dummy's gate is tied through a poly jog and li1 to
   diffusion stayed in LVS, because netgen drops    its own outer strip, so every terminal is on one net
   only devices with every terminal on one net
   The kit's generator at L = 0.15 um contacts      The script draws the dummy fingers itself beside an
   every gate, and the dummy contacts met the G,    18-finger generator device
   IREF and VCAS bars
   Dummy diffusion on the cascode node cost 0.17    The cascode row's segments end on their drains
   dB of S21 at tt
   ===============================================  ===========================================================

15. Cascode strips opened by their trim
=======================================

The first trim of M2's strips to their via halves opened every M2 finger in
LVS (110 devices unmatched), because the generator's source and drain via
anchors fall on the opposite strips to those assumed. The signs were swapped.
Trimming M1's strips as well would take the cascode node to 107 fF, but would
leave half of each source strip on li1 in series with M1's source, so M1 is
not trimmed.

16. Stacked-gate cascode refused by LVS
=======================================

M1 and M2 were drawn as stacked gates in one diffusion (source, a 0.15 um
gate, 0.21 um of shared diffusion, a 0.25 um gate, drain) in a two-pair test
cell, clean in Magic's DRC at a pitch of 1.78 um for two pairs. Its extraction
gives each pair its own middle node, so the whole device would hold 72 cascode
nodes and the replica 18, against one CAS and one MIR in the schematic, which
LVS cannot match. Drawing it would need the schematic as per-finger stacks and
the probes of the compression and startup benches moved. M2's strips were
trimmed instead (note 15), which takes the cascode node from 161.2 to 137.4 fF
and its coupling to D from 59.3 to 28.6 fF.

17. Gain lost to the longer rows
================================

At tt the segmented rows gave S21 of 12.65 dB against 12.90 dB and a noise
figure of 2.23 dB against 2.18 dB (``signoff sim signoff/domira.toml sparam``
and ``noise``, core extracted, before the passives moved in). Swapping sets
of extracted capacitors in plain ngspice decks put 0.08 dB on the G to S
coupling (32.9 to 39.5 fF) and the rest on G to VSS, S to VSS, CAS to VCAS
and the dummies on S. Removing the middle G strips (+0.02 dB) and combing the
S and CAS sheets over the gate bars (+0.01 dB) were tried and not kept. The
loss is within every row's margin.

18. Output match moved by the drawn passives and rows
=====================================================

Once the passives were drawn inside the core, S22 at ss_hot and ss_cold was
-8.30 and -8.53 dB, because the extracted capacitance at D and RF_OUT (metal 5
over CVC, the MIMs' plates to the substrate and to the metal around them)
pulled the output match down to about 2.3 GHz. A grid search on that
extraction (scripts/tune_output.py) set C1 to four units of 17.5 um, CD to
28 um and C2 to 17 um. The segmented rows then took about 18 fF off D and
halved its coupling to CAS, and on the merged drawing S22 at ss_hot and
ss_cold was -9.45 and -9.72 dB. The same search on the merged extraction set
CD to 27 um and C2 to 18 um with C1 unchanged, for a worst S22 of -10.78 dB at
ff_hot (``signoff sim signoff/domira.toml sparam`` at the four corners). Lg
and Ls were not retuned. Once the bypass gate was tripled, S11 in the CI
sign-off run was at most -22.2 dB (ff_hot) and S22 at most -10.8 dB.

19. Faults in the first drawing of the passives
===============================================

.. table:: Faults met while the passives were drawn

   ===============================================  ===========================================================
   Fault                                            Fix
   ===============================================  ===========================================================
   Magic's capm.11 (a MIM within 1.34 um of         The output column moved 1 um away, and C1's RF_OUT metal 3
   unrelated metal 3) at C1 beside the VSS spine    stops 1.4 um into C2's bar
   Both ends of RB open in LVS, because 0.26 um     0.4 um stacks
   stacks were under the via 2 minimum and Magic
   wrote no cut
   The sourced layout script stopped on a Tcl       The passives are drawn inside a procedure of their own
   variable of the core script's (global scope)
   Metal 5 spacing between D's route and the        D's stack stands 2.4 um off the transistor area's edge
   VCAS rail of the segmented rows
   ===============================================  ===========================================================

20. Power-good circuits that failed
===================================

POWER_GOOD must stay low at any supply until the bias loop carries current
and the supply is high enough for the kit cells to run 32 MHz at ss_cold. The
circuits below were tried on the ``startup`` bench at tt and ss_cold before the
one in the bias (a copy of the output current, qualified by 0.56 of the supply
against an NMOS threshold, with resistor pull-up and pull-down).

.. table:: Power-good attempts

   ===============================================  ===========================================================
   Attempt                                          Failure
   ===============================================  ===========================================================
   NOR of the start-up sense node and inverted EN   Followed VDD below the start-up's threshold (R28)
   Long NMOS pull-down with its gate on VDD         Coupled the ramp into the node it held low, which rose
                                                    with VDD from 0.1 V
   Series NMOS diode as the supply qualifier        Lost about 0.9 V to body effect, so the trip came near
                                                    1.8 V at tt
   NMOS and PMOS threshold stack                    The trip came above 1.8 V at ss_cold, where the PMOS
                                                    threshold is high
   PMOS pull-up on the comparator                   Weaker than the NMOS's subthreshold current below its own
                                                    threshold, so it tripped at 0.76 V at ss_cold
   PMOS switch at the top of the divider            Dropped 0.5 V at low supply
   Pull-down returned to the divider's foot         The divider drew 4.3 uA with EN low at ff_hot
   Inverters alone after the sense node             POWER_GOOD floated near 0.55 of VDD between 0.4 and 0.8 V
                                                    at ss_cold, fixed by a resistor to VSS
   ===============================================  ===========================================================

21. Start-up overshoot of VB
============================

VB reached 1.15 V at cold corners because VCAS lagged, so the replica cascode
M4 was off and IREF could only charge the VB decoupling. Three attempts were
made on the ``wakeup`` bench at ss_cold.

.. table:: Overshoot attempts

   ==================================================  ============================================================
   Attempt                                             Result
   ==================================================  ============================================================
   1. Start-up injector from 3 um to 0.5 um            Worse, VB reached 1.30 V and the current did not settle in
                                                       the window
   2. Kick device that drives ICAS while the start-up  No overshoot, settling 0.656 us against 0.781 us (schematic)
   runs, so VCAS leads VB
   3. Attempt 2 with the bypass gate in three copies   0.448 us on the schematic and 0.465 us with the core
   and wider discharge switches                        extracted, kept
   ==================================================  ============================================================

22. Three-finger bypass devices
===============================

The bypass gate and its dummies were first tripled as nf = 3 devices, which
failed LVS and DRC because the core's script joins only the first gate of a
small device. Each is now three single-finger copies.

23. Crossings stopped at once
=============================

The crossings' powerdown bench needs the sequencer's gate-level netlist, which
``make crossings`` did not build. The target now depends on ``gates``.

24. Typical run stopped on a fresh clone
========================================

``make typical`` failed on a fresh clone, because its powerdown and startup
benches include the sequencer's gate-level netlist, which the target did not
build. ``make gates`` alone failed as well, since its converter runs in the
venv. The typical target now depends on ``gates``, the converted netlist waits
for the venv, and CI runs ``make typical`` on its clean clone before ``make
check``. On a fresh clone with an empty HOME, ``make typical`` then ran in
642 s, of which the startup bench took about 530 s.

25. Extracted tune without a match
==================================

``make tune`` stopped with "input match did not converge" on the redrawn
core. Its Newton step, taken from ``make pcno``, moves Lg from the reactance
alone and Ls from the resistance alone, with the slope of R against Ls taken
from the previous step, which had moved both. On the extraction Ls moves the
reactance by about -51 ohm/nH and Lg the resistance by about +8.5 ohm/nH, so
the slope took Lg's share for Ls's, fell to its floor of 20 ohm/nH, and the
resistance swung between 31 and 63 ohm for twelve steps. The tune now steps on
the whole Jacobian of Zin, probed at every step, bounded to 0.5 nH of Lg and
0.1 nH of Ls, and halved until the mismatch falls. It converges in one step.
``make pcno`` keeps its own step, so its table does not change.

26. Dummy stubs beside the wide source sheets
=============================================

Once the dummies were tied to VSS, the first drawing took each outer strip
of M1 to the ring on a metal 2 stub. The stubs stood 0.22 um from the
source sheets, which are wider than 3 um and need 0.28 um (KLayout m2.3ab,
Magic met2.3b). In row A each outer strip now joins a substrate tap 0.27 um
beyond the diffusion on li1, and has no via. Row B's pitch leaves exactly
0.28 um, so its stubs rise on metal 2 to the tap over the row.

27. G wiring moved from S to VSS
================================

With the G bus 2 um below the S bus and off the S sheets, the extracted G
to S capacitance fell from 39.5 to 22.9 fF, but G to VSS rose from 23.6 to
38.6 fF, because the bus and the longer gate strips now stand over field
and the M3 source sheet. The G wiring as a whole fell only from 90.3 to
85.9 fF (core extracted, commits 4e3783f and 1296a3d).

28. Output goals against the tank estimate
==========================================

On the redrawn core alone S21 at ss_hot was 11.94 dB. With the tank hub's
estimate (0.10 ohm and 8.6 pH from the pins to CD) in series with Ld, it
fell to 11.85 dB, and with CD at 27 um S22 at ff_hot was -9.65 dB. A grid
search of C1, CD and C2 on the extraction (scripts/tune_output.py) found no
point with S22 under -11 dB at every corner and S21 above 11.76 dB. CD was
set to 27.8 um, with C1 and C2 unchanged. The ``sparam`` run at the four
corners on commit 1296a3d (core extracted) gives S21 from 11.755 dB
(ss_hot) to 12.778 dB (tt) and S22 at most -11.05 dB (ss_hot). The noise
figure at tt is 2.287 dB. S21 of 11.9 dB at ss_hot and a noise figure of
2.2 dB at tt are not met.

29. Bypass compensation devices still doubled on X
==================================================

M14 and M15 have source and drain on X by function. Magic gives one copy of
each the whole of X's n diffusion (8.12 um2) and p diffusion (13.92 um2) as
its source area, so X is simulated with 38.9 um2 of junction against
22.0 um2 drawn. This is left open.

30. Goals on the redrawn core
=============================

The two goals that note 28 left unmet were given two more attempts each.
They are S21 of at least 11.9 dB at the worst of tt, ss_hot, ss_cold and
ff_hot, with S22 kept at most -11 dB in band at every corner, and a noise
figure of at most 2.2 dB at tt. Attempt 1 is the drawing of note 28. Every
figure below is from the core extracted at commit d820a13, unless the row
names another commit. The searches are ``scripts/tune_output.py`` on that extraction and the analog
level. They leave tt out, because S22 at tt is -18.3 dB and S21 at tt is the
highest of the four corners. The bench runs are ``signoff sim
signoff/domira.toml BENCH``.

The table below gives each attempt and what it gave.

.. table:: Attempts on the S21 and noise goals

   =======  ==============================  ===================================  ==============================  ================
   Attempt  Change                          Figures                              Command                         Commit
   =======  ==============================  ===================================  ==============================  ================
   S21 1    Drawing of note 28 (RD          S21 11.755 dB at ss_hot, S22 at      ``sparam``, four corners        d820a13
            w = 2.85 um, l = 1.0 um; C1     most -11.05 dB (ss_hot), NF 2.287
            4 x 17.5 um, CD 27.8 um,        dB at tt (extracted)
            C2 18 um)
   S21 2    RD's length added to the        No point with RD longer than 1.0 um  ``tune_output.py --rd            a931ba3
            search of C1, CD and C2. RD     keeps S22 under -11 dB. Best S21     1.0:2.2:0.4 --c1 16.5:18.5:1
            1.0 to 2.2 um, then 1.0 to      with S22 met is 11.76 dB (RD 1.0,    --cd 25.5:28.5:1 --c2 15:21:2
            1.3 um in finer steps           C1 17, CD 28.1, C2 16 um; S22        --s22-max -11``, then ``--rd
                                            -11.02 dB). Not drawn, 0.005 dB      1.0:1.3:0.1 --c1 17:18:0.5
                                            above attempt 1                      --cd 27.5:28.1:0.3 --c2
                                                                                 16:20:2``
   S21 3    Tank hub shortened to nothing,  Best S21 with S22 met is 11.75 dB    Search with ``--rd 0.9:1.0:0.1  a931ba3
            judged first on a copy of the   (RD 0.9 um). Without the hub's       --c1 16.5:18:0.5 --cd
            analog level with the hub's     0.10 ohm the tank's Q rises, and     27.2:28.4:0.3 --c2 16:20:2``
            0.10 ohm and 8.6 pH removed     S22 takes back what the gain wins.   on the copy
                                            Not drawn
   NF 2     Third row of poly contacts on   NF 2.284 dB at tt. S21 at ss_hot     ``noise`` at tt, ``sparam`` at  5fe08f6, taken
            M1's lower gate bars (gate      fell to 11.736 dB, because G to S    ss_hot                          out in 1305de9
            resistance 3.07 to 2.98 ohm     rose 1.8 fF and G to VSS 1.6 fF.
            by the analog level's           DRC and LVS passed. Not kept
            estimate)
   NF 3     M1 at half the finger width     NF 2.163 dB at tt on the present     ``noise`` at tt on a copy of    a931ba3
            (144 fingers of 2.13 um), so    extraction with only the gate        the bench with rgate 1.45 ohm
            that the poly term falls to     resistance changed. The extra
            0.39 ohm and the finger ends    finger edges and junction
            to 0.43 ohm, 1.45 ohm in all.   perimeter are not in this figure.
            Judged by the estimate only     Not drawn
   =======  ==============================  ===================================  ==============================  ================

Damping by RD is what holds S22 at the capacitor corners, and a longer RD
raises the tank's Q and narrows the S22 band at once. The kit's other
capacitor, the VPP, spreads by 13.6% at its corners against 11.5% for the
MIM, so moving part of the tank onto it would not hold the centre either.
S21 at ss_hot therefore stays at 11.755 dB, and the goal of 11.9 dB is not
met.

On a noise run with every device's share (tt, extracted), Lg's loss makes
45% of the added noise, the gate resistance 10%, Ld's loss 3.9% and RD
3.6%. The goal needs about 5% of the added noise taken out, which the gate
resistance can give only once its poly term falls, that is with shorter
fingers. A third contact row, wider stacks and a bus on metal 4 alone total
under 0.4 ohm (about 0.03 dB) by the estimate. With CB turned over, so that
its bottom plate's 102 fF to VSS moves from X to RF_IN, a copy of the
extraction gave 2.271 dB, and with G's 38.6 fF to VSS removed 2.274 dB.
M1 at 2.13 um fingers would need row A redrawn at 36 fingers a segment,
which no longer fits row B's column pitch of 12.69 um. It was not drawn, and
the noise figure at tt stays at 2.287 dB against the goal of 2.2 dB.

The drawing of note 28 is kept. The four-corner ``sparam`` run on commit
1305de9 (core extracted, the same drawing) gives S21 of 12.778, 11.755,
12.193 and 12.42 dB at tt, ss_hot, ss_cold and ff_hot, S22 at most
-11.046 dB (ss_hot), S11 at most -20.38 dB and K at least 22.7. The noise
figure at tt is 2.287 dB, and the input P1dB at ss_cold is -9.27 dBm
(``compression``). ``signoff run signoff/domira_core.toml`` ends in
SIGNOFF PASS.

31. Bias configuration without the core
=======================================

The first startup run of signoff/domira_bias.toml stopped with "unknown
subckt" for xcore, because the configuration listed only domira_bias and the
deck instantiates the whole macro. domira_core is now listed there as a cell
with no layout, so it is simulated from its schematic while the bias is
extracted.

32. Open rs net with DRC clean
==============================

LVS found rs, the node between R2 and MP2's sources, open while both DRC decks
passed. R2's lower heads are only 0.43 um high, so the via 1 slot drawn over
them held no cut. The stack now stands on metal 1 drawn down below the head,
where the slot is long enough for its cuts.

33. IREF and ICAS bands short of the edge
=========================================

The IREF and ICAS metal 2 bands were drawn out to the ring's right side before
the ring's position, which follows R2, was known, so they ended inside the
cell and the ports stood off the edge. The band extensions are now drawn after
R2 is placed.

34. Bias currents read by device name
=====================================

With the bias extracted, the startup bench was voided with "no such vector as
'imirror'", because it read MPI's drain current as a device vector and the
extraction renumbers devices. The analog level now carries a 0 V source,
viref, in the IREF line, where the bench reads the mirror current. The
powerdown bench read the start-up branch's pull-up and injector the same way,
and those two printed figures (no row used them) were dropped. The power-down
row and the planted fault startup_not_gated still judge the whole current.

35. Model keyword clash
=======================

A local variable named ``soft`` in the model's limiter did not compile in
Icarus, because ``soft`` is a SystemVerilog keyword. It was renamed.

36. Model P1dB off by 0.025 dB
==============================

The model's P1dB came out 0.025 dB away from the fitted value, because its
16-cycle sweep records were not a whole number of cycles at the 10 ps
sampling, and the resonance's phase shift turned the leakage into a
level-dependent error. The records are now cut to whole cycles and resampled
(Akima) before the fundamental is taken.

37. Tanh model off on held-out tones
====================================

On tones that no parameter was fitted from, the former model (a tanh and a
flat band) was off by -0.13, +0.22, +0.06 and +0.31 dB at 2.40 GHz, 2.48 GHz,
P1dB - 10 dB and P1dB + 3 dB at ss_cold, so gain_error_db would have missed its
0.2 dB goal. The tanh alone cannot follow the sharper fall above P1dB, and the
output tank tilts the band. The model gained a clip after the tanh and a
second-order resonance, both fitted from the fitting records only
(doc/model.rst).

38. Bias current moved by the drawn stress
==========================================

The first drawing of the bias put MN1 and MN2 in one diffusion as A B B A,
MN3 in a diffusion of its own, and MP1 in a diffusion of four fingers between
two MP2 halves of eight. With each finger's drawn SA and SB (``make stress``),
IREF moved by -2.46% at tt, -1.95% at ss_hot, -3.33% at ss_cold and -1.81% at
ff_hot. Applied one group at a time at tt, the NMOS pair gave -3.2%, the
PMOS pair -2.3% and MN3 +2.3%, because MN1's fingers sat near the diffusion's
ends (SA 5.6 to 42.6 um) and MN2's inside it (16.2 to 32.0 um).

Both loop rows were drawn again as equal segments, each with a dummy finger
at both ends: MN3 MN1 MN2 MN2 MN1 MN3 of two fingers, and MP2 MP2 | MP1 | MP2
MP2 of four. The loop rows now move IREF by under 0.12%. In the new NMOS row
MN3's wider segments first merged the row's upper p-tap with the PMOS pair's
lower n-tap, so the pair and the output row were raised 1.3 um. Lowering the
NMOS row instead put its taps on the heads of RDA and RDB, which DRC refused.
What remains is the output row's +0.75 to +1.14%, listed in signoff/pending.

39. Schematic fault no longer reaching the rows
===============================================

Once the bias was simulated as drawn, the planted fault startup_not_gated, a
patch to the bias's schematic, no longer reached any bench of
signoff/domira.toml, and the sign-off run failed its fault check ("no item of
spec:powerdown_ua went from pass to fail"). The slip is now planted in the
layout script: the gates of the start-up's pull-up MSUP and hold-down MSUD are
strapped to the EN track, beside enb. On a patched copy the powerdown bench at
ff_hot gives 593 uA against the 5 uA row.

40. Wake-up goal missed with the bias drawn
===========================================

With the bias extracted, the sign-off run's settling after EN at ss_cold rose
from 0.485 to 0.508 us, over the project's own goal of 0.5 us (the row's limit
is 1 us), and READY comes one clock later at every corner (621 and 652 ns
against 590 and 621 ns). The extracted bias carries wiring and junction
capacitance on its loop nodes (346 fF on rs, 338 fF on po, 207 fF on ng and
197 fF on pg), which the schematic does not, and these slow the loop's start.
No change was tried yet, and the goal is listed in signoff/pending.

41. RF input rating taken at one corner
=======================================

The datasheet rated the RF input at -7 dBm from the compression runs at
ff_hot, taken as the corner where the drain swings furthest. Gain and swing
are higher cold at the high supply. The compression run at the ff_cold
crossing (ff, 1.9 V, -40 C, R and C low, core and bias extracted, commit
906c5e0) puts M2 at 1.95 V at -10.7 dBm and at 2.13 V at the -8 dBm step, so
an input kept under -7 dBm overstresses M2 there. The datasheet now says that
the rating holds at ff_hot only and gives the ff_cold run. A rating over the
crossings needs the compression runs at each of them with both netlists,
which were not made.

42. Power-down shares read from the kit's schematic cells
=========================================================

The power-down table headed its second column Extracted, while only the core
and the bias are extracted there: the logic's kit cells come from the kit's
schematic cell netlists in both columns, which hold no capacitance of the
cells' layout or of their wiring. The switching shares of the CLK pin buffer
and the clock gate therefore read low. The caption, the heading and the
sentences in the README and the datasheet now say so. No run with the cells
extracted from their layouts was made.

43. Oscillation with inductive supply and ground
================================================

The spur table (-64.1 dBm during the bypass and -80.8 dBm after READY at tt)
came from runs with the bias as a schematic, and their waveforms were not
read. The spur run at tt with the core and the bias extracted (commit
906c5e0) reads -61.8 and -78.2 dBm in the 2.432 GHz bin, but RF_OUT
oscillates near 2.7 GHz at 130 to 190 mV peak to peak through the bypass,
and the release of the bypass sets off a burst of up to 770 mV that dies
within about 80 ns. A bin read beside an oscillation says nothing of the
clock's feed-through. Whether the earlier runs with the bias as a schematic
oscillated as well was not checked. The bench differs from the sign-off
benches in its supply and ground, 1 nH and 0.1 ohm on each pin, and the macro
has no decoupling between VDD and VSS, while Ls and C2 return through VSS. The
same transient with VDD and VSS ideal was not run. The table and the claim
that closing the clock gate lowers the spur were withdrawn, and the stability
statement of the datasheet is qualified by ideal supplies.
No circuit change was made, and no supply or ground inductance that the macro
tolerates has been found by a run.

44. Start-up runs past their time-out in CI
===========================================

On a clean clone at commit b5f22a0, .ci/run failed: in ``make check`` every
startup run of signoff/domira.toml and three of signoff/domira_bias.toml had
not ended after their 20-minute time-out, so the rows startup_ma,
startup_ready_rises and startup_bypass_end gave no value. Alone on the
machine, one startup run at tt takes 10.8 minutes of CPU with the core and
bias extracted (``signoff sim signoff/domira.toml startup --corner tt``),
and in ``make check`` the eight startup runs of the two configurations share
eight threads with the other benches. The bench's time-out is now 40
minutes in both configurations; no row or limit changed. In the next CI run
(commit ea28b93) the startup runs took 18.3 to 20.5 minutes of wall time.
