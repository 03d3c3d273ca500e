.. ------------------------------------------------------------------
.. model.rst : behavioural model, its bench and the sequencer bench
.. ------------------------------------------------------------------

==========================
Domira behavioural model
==========================

1. Design
=========

model/domira_model.sv is a timed real-number model of domira in
SystemVerilog. It contains the real sequencer (rtl/domira_sequencer.sv,
instance ``sequencer``, with the kit's clock-gate cell from its Verilog
model), so BYPASS and READY come from the same logic as in silicon. The model
makes POWER_GOOD itself, BIAS_DELAY_NS after EN rises with the supply above
SUPPLY_MIN_V, and drops it at once when EN falls or the supply sags.

RF_IN is the voltage across the matched 50 ohm input and RF_OUT the voltage
across the 50 ohm load, so the small-signal voltage gain is \|S21\| and the
available input power is RF_IN_peak² / 100 ohm. The signal path is a
memoryless scaled tanh:

.. code-block:: text

   RF_OUT = VLIMIT tanh(g(t) RF_IN / VLIMIT)
   g(t)   = |S21| sqrt(s(t)) b(t)
   VLIMIT = |S21| A1dB / U1DB
   s(t)   = 1 - exp(-(t - t_pg) / SETTLE_TAU_NS)   after POWER_GOOD, else 0
   IDD    = IDD_OFF_A + (IDD_ON_A - IDD_OFF_A) s(t)

A1dB is the input amplitude at P1DB_IN_DBM and U1DB = 0.71270 is the drive
at which the fundamental of tanh(u sin wt) has fallen 1 dB below u. The gain
follows the square root of the settled bias current, as gm does in strong
inversion, and b(t) is the bypass loss while BYPASS is high. The noise figure
is carried with the model as the parameter NF_DB and no noise is added to
RF_OUT, so every record is deterministic.

The ports are listed below.

==========  =========  =================================================
Port        Type       Function
==========  =========  =================================================
VDD         real       supply in volts
RF_IN       real       voltage across the matched 50 ohm input
RF_OUT      real       voltage across the 50 ohm load
EN          logic      high enables the amplifier and releases the clear
CLK         logic      32 MHz sequencer clock
READY       logic      high once the bypass has been released
IDD         real       supply current in amperes, for benches
==========  =========  =================================================

2. Parameters
=============

Every parameter but the last three is fitted at each corner by the model
bench from its own transistor runs, as listed below.

==============  =========================================================
Parameter       Taken from
==============  =========================================================
GAIN_DB         S21 at 2.44 GHz (benches/sparam.sp)
NF_DB           noise figure at 2.44 GHz (benches/noise.sp)
P1DB_IN_DBM     input 1 dB point (benches/compression.sp)
IDD_ON_A        settled supply current of the function run
IDD_OFF_A       supply current over the 4 clock periods before EN
BIAS_DELAY_NS   last rise of POWER_GOOD after EN in the function run
SETTLE_TAU_NS   (t_settle - BIAS_DELAY_NS) / ln 50, from the 2% settling
SUPPLY_MIN_V    1.2 V, a model choice, not fitted
BYPASS_LOSS_DB  13 dB, estimated from the VB decoupling MIM, not fitted
UPDATE_NS       1 ns step of the bias while it settles
==============  =========================================================

The fitted tt parameters on the extracted core are kept in
model/domira_model_tt.txt, written by ``make model-parameters``.

3. Model bench
==============

The command bench ``model`` (scripts/model_bench.py) runs at each corner on
domira_bias and domira_core through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. Its
transistor decks are built from benches/sparam.sp, noise.sp, compression.sp
and function.sp, read in place with the project's includes, so that they
cannot drift from the benches. The include of build/netlist is left out,
because the cells come from $SIGNOFF_NETLIST, and the corner's vdd is given
again after each body. Two bodies are also changed. The function deck saves
the supply current, EN and POWER_GOOD, and prints its gain whenever READY
precedes the gain window (section 7). The compression deck drops its probe of
M2's source inside the core, because a layout fault leaves only the top
cell's labels. The short transient
model/domira_tone.sp adds a steady tone 6 dB below the transistors' P1dB.

The model is then compiled in Icarus with the fitted parameters
(tb/domira_model_tb.sv) and run on the same two stimuli, which were not used
for fitting: the -40 dBm tone 1 us after a sequenced wake-up, and the tone 6
dB below P1dB on the settled amplifier. gain_error_db is the worse absolute
difference of the two gains, and the locked row holds it to 0.5 dB at every
corner. The bench exits non-zero when a simulation, a measure or a parameter
fails. The fitting and comparison arithmetic is in domira_meas/model.py with
its tests in tests/test_model.py.

The figures printed beside gain_error_db are listed below.

========================  ================================================
Figure                    Meaning
========================  ================================================
gain_wake_*_db            gain of the -40 dBm tone after a sequenced wake-up
gain_tone_*_db            gain of the tone at tone_dbm, 6 dB below P1dB
nf_*_db                   noise figure at 2.44 GHz
p1db_*_dbm                input 1 dB point (the model's from a 0.5 dB sweep)
idd_*_ma                  settled supply current
idd_off_transistor_ua     supply current before EN, with CLK running
ready_*_ns                READY after EN
settle_*_ns               supply current within 2% of final after EN
cpu_transistor_s          CPU time of the transistor decks
========================  ================================================

The results with the core extracted are given below, each cell as model /
transistors. They come from ``signoff sim signoff/domira.toml model --corner
CORNER``, one corner a run (tt by ``make model-parameters``), and domira_bias
is a schematic in every run.

=================================  ===============  ===============  ===============  ===============
Figure                             tt               ss_hot           ss_cold          ff_hot
=================================  ===============  ===============  ===============  ===============
gain_error_db (dB)                 0.049            0.012            0.060            0.008
Gain after wake-up (dB)            12.90 / 12.90    11.88 / 11.88    12.32 / 12.34    12.51 / 12.52
Tone level, P1dB - 6 dB (dBm)      -14.20           -14.61           -15.22           -13.17
Gain at that level (dB)            12.63 / 12.58    11.62 / 11.60    12.05 / 11.99    12.24 / 12.24
Noise figure (dB)                  2.18 / 2.18      2.99 / 2.99      1.84 / 1.84      2.70 / 2.70
Input P1dB (dBm)                   -8.21 / -8.20    -8.62 / -8.61    -9.23 / -9.22    -7.17 / -7.17
Supply current (mA)                5.24 / 5.24      4.95 / 4.96      3.83 / 3.84      7.10 / 7.10
Supply current before EN (uA)      0.12             0.14             0.11             0.57
READY after EN (ns)                620 / 621        620 / 621        651 / 652        620 / 621
Supply within 2% after EN (ns)     384 / 383        545 / 553        599 / 619        326 / 325
CPU of the transistor decks (s)    346              399              390              374
=================================  ===============  ===============  ===============  ===============

On the schematics (the same command with ``--schematic``) gain_error_db is
0.039, 0.013, 0.066 and 0.019 dB at tt, ss_hot, ss_cold and ff_hot, with 88,
76, 72 and 74 s of CPU. The model's own runs take about 1 s. The noise figure
and P1dB agree by construction, because they are fitted, and the model's P1dB
is measured again from its sweep. The supply current before EN is the
transistors' figure with CLK running and is the model's IDD_OFF_A.

4. Sequencer bench and reset test
=================================

The command bench ``sequencer`` (tb/run_sequencer.sh) runs two Icarus tops
around the model and prints ``failures`` and ``unknown_outputs``. It carries
no_corners, because the RTL and the model have no process, supply or
temperature. A top that does not compile or finish makes the bench exit
non-zero, and each figure must be printed exactly once.

tb/domira_sequencer_tb.sv counts two references from each release of the
clear (EN and POWER_GOOD): the gated clocks, and the CLK edges that the gate
should pass. READY must rise on exactly the 18th of both (two synchroniser
clocks and 16 counted clocks), and BYPASS must fall on the same edge. BYPASS
and READY must never be high together, READY must be low and BYPASS high 1
ns into every clear, neither may change and the gated clock may not pulse
once READY is high, and neither may be unknown. The sequences are listed
below.

===============================  ==============================================
Sequence                         Drive
===============================  ==============================================
normal wake-up                   EN rises with CLK running
EN low after READY               EN low for 200 ns, then a new wake-up
EN low during the bypass         EN falls after 10 gated clocks, for 100 ns
clear near a CLK edge            clear released -0.9 to 0.9 ns from an edge
EN falling near a CLK edge       EN falls -0.9 to 0.9 ns from an edge mid-count
clock stopped during the count   CLK held low for 1 us after 6 gated clocks
clock stopped through EN         EN rises with CLK stopped, CLK starts 1 us later
power-on with EN high            supply off and ramped over 2 us with EN high
===============================  ==============================================

tb/domira_reset_tb.sv runs four models from time zero: EN high on a full
supply, EN high while the supply ramps, EN low and raised at 300 ns, and EN
unknown until the first clock edge. Every output is read every 10 ns from 1
ns to 3 us, and each unknown READY or BYPASS, or RF_OUT or IDD that is not a
number, adds one to unknown_outputs. The run stops with an error if a model
has not raised READY by the end, because its reset would then be untested.

Both print 0 on the RTL as committed (``signoff sim signoff/domira.toml
sequencer``). With the clear reduced to EN alone, as before the power-on
clear was added, the reset test stops with READY unknown.

5. Planted faults
=================

The logic fault bypass_count_short (tests/faults/bypass_count_short.patch)
sets the terminal count one short, so READY rises after 15 counted clocks.
Applied to a copy of the project and rebuilt with ``make sequencer``, the
sequencer bench printed ``failures = 24`` (READY after 17 gated clocks at
every wake-up), against 0 without it.

The circuit fault source_via_one_half (tests/faults/source_via_one_half.patch)
leaves half of M1 without its source via. The model bench was run once at tt
on a copy of the project with the patch applied and the core drawn again by
``make layout``, with the core extracted. The model's gain is the figure that
moves most, by 3.3 dB, and its supply current, noise figure and P1dB move with
it. The figures are compared below with the run without the fault.

=======================  =============  ======================
Model figure at tt       No fault       source_via_one_half
=======================  =============  ======================
GAIN_DB (dB)             12.90          9.60
NF_DB (dB)               2.18           2.98
P1DB_IN_DBM (dBm)        -8.20          -6.92
IDD_ON_A (mA)            5.24           3.36
BIAS_DELAY_NS (ns)       72.0           72.0
gain_error_db (dB)       0.049          0.139
=======================  =============  ======================

The model follows the faulted transistors within 0.14 dB, so the model row
itself stays met. The fault is caught by the mismatch row of the transistors,
and the model carries its effect into every record made with its parameters.

6. Records
==========

``make model-records`` runs the model alone in Icarus with
model/domira_model_tt.txt: EN pulsed at a 10 us period and 20% duty over 100
us, and a gain and compression sweep from -40 to 0 dBm in 0.5 dB steps. The
results, with any misses, are written to doc/model_records.rst with the plots
doc/plots/model_duty.png and doc/plots/model_compression.png.

7. Limits
=========

The model is first order in its current. The transistors overshoot on a
re-enable (up to 17 mA at ff_hot), which the model does not show, and the
model's supply current does not move with VDD inside a corner. Compression
is memoryless and has no AM-to-PM conversion, so the tanh shape is only
checked at 6 dB below P1dB. The bypass loss is an estimate, so the gain
during the bypass is indicative only.

The function deck's own guard needs READY 400 ns before the gain window, and
READY now rises about 620 ns after EN, 20 ns too late for it. The model bench
therefore takes the gain whenever READY precedes the window and prints the
READY time beside it. The wake-up bench shows the supply current within 2%
by 0.35 to 0.6 us after EN, well before the window.

At EN rising, POWER_GOOD from domira_bias pulses high for about 9 ns before
the loop starts (200.25 to 209.28 ns in the tt schematic run), and rises for
good about 72 ns after EN. The pulse releases the clear briefly, which the
asynchronous clear absorbs, and the model takes its BIAS_DELAY_NS from the
last rise.
