.. ------------------------------------------------------------------
.. datasheet.rst : domira datasheet
.. ------------------------------------------------------------------

================
Domira datasheet
================

1. Description
==============

Domira is a 2.44 GHz low-noise amplifier hard macro in SKY130 for the receive
front end of a duty-cycled radio. It is a single-ended, inductively degenerated
cascode (M1 common source, M2 common gate, both nfet_01v8) biased at 4 mA by a
constant-gm beta multiplier. EN powers the macro down, and a small sequencer
clocked at 32 MHz shorts the 20 kohm gate-bias resistor RB during wake-up and
then raises READY.

The signal path is shown below. CB, Lg and Ls match the input to 50 ohm, and
Ld with CD, RD, C1 and C2 matches the drain to 50 ohm. RB joins the input at X,
ahead of Lg, where its noise adds only about Rs/RB to the noise factor. The
mirror M3 runs under a replica M4 of the cascode, so that it copies IREF to M1
at M1's own drain-source voltage.

::

                                                 VDD
                                                  |
                                           Ld || CD || RD
         CB       X       Lg   Rg     G           |       C1
  RF_IN --||------+------LLLL--/\/\---+     D ----+-------||------+--- RF_OUT
                  |                   |     |                    |
               RB || bypass gate      |   M2 --- VCAS            C2
                  |                   |     |                    |
                  VB                  +-- M1                    VSS
                  |                         |
              M3 under replica M4           Ls
                  ^                         |
                  | IREF, ICAS             VSS
             domira_bias ---- POWER_GOOD ----+
                  ^                          v
                  EN ------------------> domira_sequencer <---- CLK
                                           |        |
                                         BYPASS   READY

The core (cascode pair, mirror, VCAS branch, bypass gate, power-down
switches and the signal-path passives) and the bias are drawn in Magic. Each coil's terminal
stands at the parts that the coil resonates with: D and a VDD landing for Ld
at the output column, and X for Lg at CB's plate. The inductors are lumped
models with a Q of 10 at 2.44 GHz, and every capacitor is cap_mim_m3_1.

2. Pins
=======

The macro's pins are listed below.

.. table:: Pins

   ======  =========  ==============================================================
   Pin     Direction  Function
   ======  =========  ==============================================================
   VDD     supply     1.7 to 1.9 V
   VSS     supply     ground
   RF_IN   input      50 ohm RF input, DC blocked by CB
   RF_OUT  output     50 ohm RF output, DC blocked by C1
   EN      input      high enables the amplifier, low powers it down and clears
                      the sequencer
   CLK     input      32 MHz sequencer clock, may stop once READY is high
   READY   output     high once the bypass across RB has been released
   ======  =========  ==============================================================

READY is meaningful only while VDD is within its operating range (table 3).
Below the power-on clear's level the sequencer is held clear, so READY is low
and BYPASS high. On a 100 us supply ramp with EN tied high that level lies
between 1.09 V (ff_hot) and 1.33 V (ss_cold) (make slow-ramp, doc/design_review.rst,
section 3). Between that level and 1.7 V the logic runs and READY can be high
while the gain is not specified, so a READY read while VDD is out of range says
nothing about the gain.

3. Operating conditions
=======================

The macro is specified over the conditions below, which are the
specification's ranges.

.. table:: Operating conditions

   ====================  ===========  ===========  ======
   Parameter             Min          Max          Unit
   ====================  ===========  ===========  ======
   Supply VDD            1.7          1.9          V
   Temperature           -40          125          C
   CLK frequency         32           32           MHz
   Source and load       50           50           ohm
   ====================  ===========  ===========  ======

CLK must run from EN rising until READY is high. The sequencer's clock gate
closes on READY, so CLK may then stop. A CLK left running after READY still
toggles the macro's clock pin buffer, but no register.

The figures are given at four corners: tt (1.8 V, 27 C), ss_hot and ss_cold
(ss at 1.7 V, 125 C and -40 C, resistors and capacitors high) and ff_hot (ff
at 1.9 V, 125 C, resistors and capacitors low). Eleven crossings of the same
ranges are covered by doc/crossings.rst.

Every figure in this datasheet comes from benches in which VDD and VSS are
ideal at RF. The macro has no decoupling of its own between VDD and VSS.
Ls and the output network's C2 return through VSS, and Ld and CD through
VDD, so the figures hold only where the user's supply and ground are stiff at
2.44 GHz and above. With VDD and VSS each through 1 nH and 0.1 ohm the
amplifier oscillates (section 10).

4. Absolute maximum ratings
===========================

The RF input is rated by the peak drain-source voltage of the cascode M2,
which must stay under 1.95 V, near the rating of the 1.8 V device. The input
power at which M2 reaches it is taken at ff_hot from the per-step peaks of the
compression bench (a 2.44 GHz tone stepped by 2 dB into 50 ohm). The rating is
the lower of the schematic and extracted figures, rounded down to a whole dBm,
and it holds at ff_hot only.

.. include:: datasheet_tables.rst
   :start-after: .. begin rating
   :end-before: .. end rating

Note that the rating is set by M2's stress and lies close to the input 1 dB
point at ff_hot. It does not hold cold at the high supply, where gain and
swing are higher: at ff, -40 C and 1.9 V an input of -7 dBm takes M2 past
1.95 V. In the compression run at the ff_cold crossing (ff, 1.9 V, -40 C, R
and C low, ``signoff sim crossings/domira_crossings.toml compression --corner
ff_cold`` at commit 906c5e0, core and bias extracted), M2 reaches 1.95 V at
-10.7 dBm and 2.13 V at the -8 dBm step. The schematic and the other
crossings at -40 C and 1.9 V were not run for the rating. No rating is given
yet for the supply or for the EN and CLK pins beyond the operating
conditions.

5. Electrical characteristics
=============================

The table below gives the figures of the sparam, noise and compression benches
at each corner. The schematic column simulates domira_core and domira_bias as
drawn in xschem, and the extracted column simulates both as extracted from
their layouts (capacitance only, one device per finger).
Lg and Ls were tuned on the extracted core, so the schematic's input match is
the poorer one. The S-parameter figures span 2.40 to 2.48 GHz where a band is
named, and the stability factors span 0.1 to 10 GHz. The behavioural model's figures at each corner are given in section 12.

.. include:: datasheet_tables.rst
   :start-after: .. begin electrical
   :end-before: .. end electrical

The S-parameters and the noise figure are plotted below at the four corners,
with the core and the bias extracted.

.. figure:: plots/datasheet_sparam_extracted.png

   S21, S11 and S22, core and bias extracted (make datasheet, sparam runs).

.. figure:: plots/datasheet_noise_extracted.png

   Noise figure, core and bias extracted (make datasheet, noise runs).

The compression curves below give the output power and the transducer gain
against the available input power. The binding input 1 dB row is judged on the
schematic, so both netlists are plotted.

.. figure:: plots/datasheet_compression_schematic.png

   Compression at 2.44 GHz, schematic (make datasheet, compression runs).

.. figure:: plots/datasheet_compression_extracted.png

   Compression at 2.44 GHz, core and bias extracted (make datasheet, compression runs).

The same plots of the other netlist are in doc/plots
(datasheet_sparam_schematic.png, datasheet_noise_schematic.png).

6. Noise budget
===============

The noise factor at 2.44 GHz is split below by contributor, at tt and ss_hot
with the core and the bias extracted. Each share is that contributor's part of the output
noise power from ngspice's per-device noise at 2.44 GHz, scaled to F - 1, so
the shares add up to F - 1. The source resistor is held at 290 K and the load
is noiseless, as in the noise bench. M1 and M2 are told apart among the
extracted fingers by their nets (M1 has its gate on G and a terminal on S, M2
its gate on VCAS and a terminal on D). The coil losses of Lg, Ls and Ld are the
series resistances of the Q = 10 models.

.. include:: datasheet_tables.rst
   :start-after: .. begin budget
   :end-before: .. end budget

The total of each column agrees with the noise bench's figure at the same
corner in section 5. The loss of Lg is the largest single term at both
corners. Note that the FET
noise model has no separate induced gate noise source (section 11), so the M1
share does not hold the gate noise that the classical analysis of this
topology includes.

7. Wake-up timing
=================

EN rising starts the beta multiplier. POWER_GOOD rises once the bias loop
carries current, and the sequencer's clear (EN and POWER_GOOD) is released.
BYPASS is high from the clear onwards, so CB and the VB decoupling charge with
RB shorted from the moment the bias starts. EN then passes a two-flop
synchroniser on the gated clock, and 16 clocks later BYPASS falls and READY
rises together, after which the clock gate closes. EN low powers the bias
down, pulls VB, VCAS and X to VSS, clears the sequencer (READY low, BYPASS
high), and a later EN starts from the same state as a cold wake-up.

The wakeup bench raises EN from cold, lowers it for 100 ns shortly after READY
and raises it again, with the 32 MHz clock running and the core and the bias
extracted. The
settling time is measured until the supply current, averaged over one clock
period, stays within 2% of its final value.

.. include:: datasheet_tables.rst
   :start-after: .. begin wakeup
   :end-before: .. end wakeup

The peak supply current after an EN edge is taken over the crossings as well
(doc/crossings.rst).

.. include:: crossings_table.rst
   :start-after: .. begin peak
   :end-before: .. end peak

The waveforms below show EN, BYPASS, READY and the supply current at tt and at
ss_cold.

.. figure:: plots/datasheet_wakeup_tt.png

   Wake-up and re-enable at tt, core and bias extracted (make datasheet, wakeup run).

.. figure:: plots/datasheet_wakeup_ss_cold.png

   Wake-up and re-enable at ss_cold, core and bias extracted (make datasheet,
   wakeup run).

8. Power-down current
=====================

The power-down current is the supply current with EN low at ff_hot. The
powerdown bench runs the whole macro with the sequencer's gate-level netlist
from the flow (flow/run.sh, typed out as kit cells by scripts/gates_to_spice.py)
and CLK running at 32 MHz, so the pin buffers, the clock gate and the cleared
registers draw their own current. The kit cells are simulated from the kit's
schematic cell netlists in both columns, which hold no capacitance of the
cells' layout or of the wiring between them, so the switching shares of the
CLK pin buffer and the clock gate read low. In the second column the core and
the bias are extracted, and the logic is the same as in the first.

The table below gives the supply current with EN low at ff_hot and its
shares, each read in its own 0 V source (powerdown runs of make datasheet,
``signoff sim signoff/domira.toml powerdown --corner ff_hot``, with and without
--schematic). The limit is 5 uA, and the project's own goal is 1 uA. The last
share is the whole current less the other three, so it holds the registers,
the logic gates and the EN, POWER_GOOD, BYPASS and READY buffers.

.. include:: datasheet_tables.rst
   :start-after: .. begin powerdown
   :end-before: .. end powerdown

The bias and core draw a few percent of the whole. Most of the current is the
CLK pin buffer and the clock gate switching at 32 MHz, so stopping CLK while EN
is low removes most of it. With CLK held low the whole macro draws 0.022 uA at
ff, 1.95 V and 100 C (leakage run of make datasheet, below).

The kit cells' figures rest on the kit's SPICE models, and the kit's Liberty
files give the same cells far more leakage. The table below compares the two
at the Liberty file's own conditions, with CLK held low so that every cell
only leaks (powerdown_still run of make datasheet, a copy of the powerdown
bench with the clock source at 0 V, at ff, 1.95 V and 100 C). The Liberty sum
is the cell_leakage_power of every kit cell of the macro over the supply. With
the Liberty figure in place of the SPICE one, the power-down current at
ff_hot would stay within the 5 uA limit but pass the project's own 1 uA goal
(about 0.81 + 0.29 = 1.10 uA, scaled, not run).

.. include:: datasheet_tables.rst
   :start-after: .. begin leakage
   :end-before: .. end leakage

With CLK left running after READY, the clock pin buffer still toggles. The
spur bench (benches/spur.sp) feeds VDD and VSS each through 1 nH and 0.1 ohm
and reads the RF_OUT power at 2.432 GHz, the 76th harmonic of CLK, during the
bypass and after READY. In that supply condition the macro with its drawn
bias oscillates (section 10), so no spur figure is given. CLK should be
stopped once READY is high where a clock spur matters.

9. Mismatch
===========

The drain current of M1 over 30 fixed-seed mismatch samples at tt is given
below. The schematic row comes from ``signoff sim signoff/domira.toml mismatch
--samples 30 --schematic`` before the bias gained its POWER_GOOD devices, and
the extracted row from ``signoff sim signoff/domira.toml mismatch`` at commit
597ec26, with the core and the bias extracted. The extraction draws every
finger with its own mismatch, so its spread is not the schematic's.

.. table:: Drain current over 30 mismatch samples at tt

   =========  ===========  ===========  ===========  ===========
   Netlist    Least (mA)   Most (mA)    Sigma (mA)   Limit (mA)
   =========  ===========  ===========  ===========  ===========
   schematic  3.82         4.31         0.093        3.6 to 4.4
   extracted  3.76         4.24         0.101        3.6 to 4.4
   =========  ===========  ===========  ===========  ===========

10. Stability
=============

Rollett's K and Edwards and Sinsky's mu are taken from the sparam runs over 0.1
to 10 GHz with the 100 fF pads at both ports and VDD and VSS ideal. The least
value of each and the frequency where it occurs are given below, with the core
and the bias extracted.

.. include:: datasheet_tables.rst
   :start-after: .. begin stability
   :end-before: .. end stability

K stays far above 1 because RD damps the output tank. mu comes closest to 1 at
the low end of the sweep, where both ports are nearly lossless reflections, and
stays above 1 at every corner, so with VDD and VSS ideal the amplifier is
unconditionally stable over the sweep. With VDD and VSS each through 1 nH and
0.1 ohm the amplifier oscillates (section 3). In the spur run at tt (``signoff sim
signoff/domira.toml spur --corner tt`` at commit 906c5e0, core and bias
extracted, no RF input, 50 ohm and 100 fF at both ports), RF_OUT oscillates
near 2.7 GHz at 130 to 190 mV peak to peak through the bypass, and the release
of the bypass sets off a burst of up to 770 mV peak to peak that dies away
within about 80 ns. The other corners were not run in that condition, and no
supply or ground inductance that the macro tolerates has been found by a
run.

11. Caveats
===========

The figures rest on the kit's models and on the lumped passives, which leave
out the following.

- The kit's FET noise model (tnoimod = 1) has no separate induced gate noise
  source, so the noise figure of M1 may read low.
- The MIM capacitor model has no series resistance, so the loss of CB, C1, C2
  and CD is not in the gain or the noise figure.
- The Q = 10 inductor models keep the same series resistance at every
  temperature, while a metal coil's loss rises with temperature.

The last point was bounded by one noise run at ss_hot (the R18 run), in which
every lumped inductor's series resistance carries a temperature coefficient of
0.3 %/K referred to 27 C. It was made on a patched copy of the analog netlist,
with the core and the bias extracted. The noise figure rises with the coefficient but stays
within the 5 dB limit at that corner.

.. include:: datasheet_tables.rst
   :start-after: .. begin r18
   :end-before: .. end r18

12. Behavioural model
=====================

model/domira_model.sv is a timed real-number model around the sequencer's RTL.
The model bench fits its gain, band shape, compression, noise figure, supply
current and wake-up timing at each corner from the transistor runs of that
corner (S21, the noise figure, the compression sweep and a settled cold
wake-up), and compares it with the transistors on stimuli that no parameter
was fitted from: tones at 2.40 and 2.48 GHz, tones at 2.44 GHz at P1dB - 10 dB
and P1dB + 3 dB, and a re-enable 100 ns after EN fell (doc/model.rst). The
figures below come from ``signoff sim signoff/domira.toml model`` at the four
corners on commit 597ec26, with the core and the bias extracted.

.. table:: Model against transistors, core and bias extracted (model bench)

   ========  ===============  =============  =====================  ==========  ===========  =============
   Corner    Gain error (dB)  Settling (%)   Gain, model/tr. (dB)   NF (dB)     P1dB (dBm)   Supply (mA)
   ========  ===============  =============  =====================  ==========  ===========  =============
   tt        0.061            0.88           12.78 / 12.78          2.29        -8.35        5.26
   ss_hot    0.089            0.67           11.88 / 11.87          3.12        -8.62        4.96
   ss_cold   0.125            1.76           12.32 / 12.31          1.93        -9.26        3.82
   ff_hot    0.022            0.67           12.32 / 12.34          2.83        -7.32        7.12
   ========  ===============  =============  =====================  ==========  ===========  =============

The gain error is the worst of the four tones, and the gain column gives the
tone at 2.40 GHz, -30 dBm. The settling error is the worse of the cold
wake-up and the re-enable, as a share of the transistors' settling time. The
limit on the gain error is 0.5 dB, and the project's own goals are 0.2 dB and
10%. The sign-off run prints the same figures on every landing. The model's
compression curve at tt is plotted below (make model-records).

.. figure:: plots/model_compression.png

   Gain against input power, model with the tt parameters of the extracted core
   and bias.

13. Runs
========

Every table of sections 4 to 8, 10 and 11 is written by ``make datasheet``
(scripts/datasheet.py) into doc/datasheet_tables.rst, which names the commit
of its runs, and ``make datasheet-plots`` redraws the plots from the same runs.
The present tables come from commit e74fb05, with the core and the bias
extracted in every extracted run. The wakeup, noise budget, R18 and leakage
runs use copies of the sign-off benches made in build/datasheet, which add the
BYPASS trace, the per-device noise, the coil temperature coefficient and a
stopped clock. The leakage run adds the corner ff_100c (ff, 1.95 V, 100 C), the
conditions of the kit's Liberty file that it is compared with. The run times
are given below.

.. include:: datasheet_tables.rst
   :start-after: .. begin timing
   :end-before: .. end timing
