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
available input power is RF_IN_peak² / 100 ohm. The signal path is a gain, a
memoryless limiter and a second-order resonance:

.. code-block:: text

   v      = g(t) RF_IN
   g(t)   = |S21| sqrt(s(t)) b(t)
   w      = clip(VSOFT tanh(v / VSOFT))
   clip   = x / (1 + |x / VCLIP|^4)^(1/4)
   RF_OUT = H(f) w,  H = resonance at RESONANCE_GHZ of RESONANCE_Q, |H(2.44 GHz)| = 1
   s(t)   = 1 - exp(-(t - t_pg) / SETTLE_TAU_NS)   after POWER_GOOD, else 0
   IDD    = IDD_OFF_A + (IDD_ON_A - IDD_OFF_A) s(t)

VSOFT and VCLIP are SOFT_LIMIT and CLIP_LIMIT times the linear output
amplitude at the input 1 dB point (A1dB \|S21\|). The tanh gives the gradual
compression below P1dB and the clip the sharper fall above it, which a tanh
alone cannot follow. Its sharpness (the exponent 4) is a model choice. The
resonance is stepped exactly over each interval between changes of RF_IN with
the input held, so a tone sampled at 40 points a cycle loses 0.009 dB
(sinc(pi f T)). The gain follows the square root of the settled bias current,
as gm does in strong inversion, and b(t) is the bypass loss while BYPASS is
high. The noise figure is carried with the model as the parameter NF_DB and
no noise is added to RF_OUT, so every record is deterministic.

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

==============  ==============================================================
Parameter       Taken from
==============  ==============================================================
GAIN_DB         S21 at 2.44 GHz (benches/sparam.sp)
NF_DB           noise figure at 2.44 GHz (benches/noise.sp)
P1DB_IN_DBM     input 1 dB point (benches/compression.sp)
RESONANCE_GHZ   the resonance through S21 at 2.42, 2.44 and 2.46 GHz (sparam)
RESONANCE_Q     fitted with RESONANCE_GHZ
SOFT_LIMIT      1 dB at P1dB and the compression of the top step (-2 dBm)
CLIP_LIMIT      fitted with SOFT_LIMIT
IDD_ON_A        settled supply current of the cold wake-up (model/domira_wake.sp)
IDD_OFF_A       supply current over the 4 clock periods before EN (same run)
BIAS_DELAY_NS   last rise of POWER_GOOD after EN in the cold wake-up
SETTLE_TAU_NS   (t_settle - BIAS_DELAY_NS) / ln 50, from its 2% settling
SUPPLY_MIN_V    1.2 V, a model choice, not fitted
BYPASS_LOSS_DB  13 dB, estimated from the VB decoupling MIM, not fitted
UPDATE_NS       1 ns step of the bias while it settles
==============  ==============================================================

The fitted tt parameters on the extracted core are kept in
model/domira_model_tt.txt, written by ``make model-parameters``.

3. Model bench
==============

3.1 Runs
--------

The command bench ``model`` (scripts/model_bench.py) runs at each corner on
domira_bias and domira_core through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The
decks taken from the project's benches (sparam.sp, noise.sp and
compression.sp) are read in place with the project's includes, so that they
cannot drift from the benches. The include of build/netlist is left out,
because the cells come from $SIGNOFF_NETLIST, and the corner's vdd is given
again after each body. The compression deck drops its probe of M2's source
inside the core, because a layout fault leaves only the top cell's labels.
The bench's own decks are model/domira_wake.sp and model/domira_tone.sp.

Each run either fits parameters or is a comparison, never both, as listed
below.

========================  =======  ===================================================
Run                       Use      Stimulus
========================  =======  ===================================================
benches/sparam.sp         fit      small-signal S21 and match, 0.1 to 10 GHz
benches/noise.sp          fit      noise figure
benches/compression.sp    fit      2.44 GHz tone in 2 dB steps from -30 to -2 dBm
domira_wake.sp, cold      fit      EN held 2 us from cold, sequencer in d_cosim
domira_wake.sp, again     compare  EN low for 100 ns, then held 2 us
domira_tone.sp            compare  -30 dBm at 2.40 and 2.48 GHz, then 2.44 GHz at
                                   P1dB - 10 dB and P1dB + 3 dB
========================  =======  ===================================================

The wake-up record follows the wakeup bench (benches/wakeup.sp) in its 2 us
spans and 500 ns final window, so its final window has settled at every
corner, and the settling post-processor fails the run if it has not. The
tones of domira_tone.sp follow one another in one transient on the enabled
amplifier. Each rises over 1 ns, settles for 15 ns and is measured over 50
whole cycles, and P1dB is the one fitted at that corner. The deck writes its
plan to tones.cfg, from which the model is driven with the same frequencies
and levels.

3.2 Comparison
--------------

The model is compiled in Icarus with the fitted parameters
(tb/domira_model_tb.sv) and run on the comparison stimuli: the wake-up and
re-enable of domira_wake.sp, and each tone alone on the settled model (32
cycles dropped, 100 measured). gain_error_db is the worst absolute difference
of the four tone gains, and the locked row holds it to 0.5 dB at every
corner, with a goal of the project's own at 0.2 dB. model_settle_error_pct is
the worse of the cold wake-up and the re-enable, each the absolute difference
of the model's 2% settling time from the transistors' as a share of theirs,
and its stretch row has a goal of 10%. The cold wake-up is the record that
SETTLE_TAU_NS is fitted from, so its share checks the fit and the model's
timing. The re-enable is not fitted. The bench exits non-zero when a
simulation, a measure or a fit fails. The fitting and comparison arithmetic
is in domira_meas/model.py with its tests in tests/test_model.py.

The figures printed beside gain_error_db are listed below (NAME is
band_low, band_high, below_p1db or above_p1db).

==========================  ==================================================
Figure                      Meaning
==========================  ==================================================
error_NAME_db               model minus transistors at that tone
gain_NAME_*_db              gain of that tone
tone_*_p1db_dbm             levels of the two 2.44 GHz tones
model_settle_error_pct      worse settling error, cold wake-up and re-enable
settle_cold_*_ns            supply current within 2% of final after EN
settle_again_*_ns           the same after the re-enable
ready_*_ns                  READY after EN, cold wake-up
idd_*_ma                    settled supply current, cold wake-up
idd_again_transistor_ma     settled supply current after the re-enable
idd_off_transistor_ua       supply current before EN, with CLK running
nf_*_db                     noise figure at 2.44 GHz
p1db_*_dbm                  input 1 dB point (the model's from a 0.5 dB sweep)
cpu_transistor_s            CPU time of the transistor decks
cpu_model_s                 CPU time of the model's compile and runs
==========================  ==================================================

3.3 Results
-----------

The results with the core and the bias extracted are given below, each cell
as model / transistors. They come from ``signoff sim signoff/domira.toml
model`` at the four corners on commit 597ec26, eight runs at a time.

=================================  ===============  ===============  ===============  ===============
Figure                             tt               ss_hot           ss_cold          ff_hot
=================================  ===============  ===============  ===============  ===============
gain_error_db (dB)                 0.061            0.089            0.125            0.022
2.40 GHz, -30 dBm (dB)             12.78 / 12.78    11.88 / 11.87    12.32 / 12.31    12.32 / 12.34
2.48 GHz, -30 dBm (dB)             12.69 / 12.68    11.55 / 11.52    11.98 / 11.95    12.43 / 12.44
P1dB - 10 dB (dB)                  12.68 / 12.62    11.66 / 11.62    12.10 / 12.01    12.32 / 12.30
P1dB + 3 dB (dB)                   10.75 / 10.69    9.75 / 9.66      10.17 / 10.05    10.37 / 10.36
model_settle_error_pct (%)         0.88             0.67             1.76             0.67
Supply within 2%, cold (ns)        339 / 337        477 / 476        509 / 508        284 / 282
Supply within 2%, re-enable (ns)   339 / 336        477 / 474        510 / 501        284 / 282
READY after EN (ns)                620 / 621        651 / 652        651 / 652        620 / 621
Supply current (mA)                5.26 / 5.26      4.96 / 4.96      3.82 / 3.82      7.12 / 7.12
Supply current before EN (uA)      0.120            0.124            0.102            0.226
Noise figure (dB)                  2.29 / 2.29      3.12 / 3.12      1.93 / 1.93      2.83 / 2.83
Input P1dB (dBm)                   -8.36 / -8.35    -8.62 / -8.62    -9.27 / -9.26    -7.32 / -7.32
CPU of the transistor decks (s)    332              314              337              318
=================================  ===============  ===============  ===============  ===============

The signed errors on the four tones, model minus transistors in dB, are
given below.

========  ========  ========  ========  ========
Corner    2.40 GHz  2.48 GHz  P1dB-10   P1dB+3
========  ========  ========  ========  ========
tt        -0.004    +0.011    +0.061    +0.054
ss_hot    +0.008    +0.025    +0.043    +0.089
ss_cold   +0.014    +0.031    +0.089    +0.125
ff_hot    -0.020    -0.009    +0.022    +0.003
========  ========  ========  ========  ========

The model's own runs take about 3 s. The CPU times above were taken with
eight runs sharing the machine, and a run alone took about 220 s (commit
9d83c2d, bias as a schematic). The former bench, which also ran the function
deck, took 404 s of transistor CPU at tt and 394 s at ss_cold (the same command
at commit e3eba13). The noise figure, P1dB and supply current
agree by construction, because they are fitted.

The model alone was also run again on the tone plans of the tt and ss_cold
runs of commit 9d83c2d (bias as a schematic) with
the former equations, a tanh and no band shape (RESONANCE_Q of 0.501 at 2.44
GHz, SOFT_LIMIT of 1/0.7127 and CLIP_LIMIT of 10^6). It was off by -0.13,
+0.22, +0.06 and +0.31 dB on the four tones at ss_cold (-0.02, +0.08, +0.04
and +0.24 dB at tt), so gain_error_db would miss its goal at ss_cold without
the band shape and the clip.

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
leaves half of M1 without its source via. It was applied to a scratch clone of
commit e869abf, the core was drawn again by ``make layout`` and extracted by
``signoff extract signoff/domira.toml domira_core`` (which reports the LVS
mismatch that the fault causes), and the model bench was run there at tt with
``signoff sim signoff/domira.toml model --corner tt``. The model's gain is the
figure that moves most, by 3.40 dB, and its supply current, noise figure, P1dB
and resonance move with it. The figures are compared below with the tt run of
section 3.3.

=======================  =============  ======================
Model figure at tt       No fault       source_via_one_half
=======================  =============  ======================
GAIN_DB (dB)             12.78          9.37
NF_DB (dB)               2.29           3.11
P1DB_IN_DBM (dBm)        -8.35          -6.98
IDD_ON_A (mA)            5.27           3.39
RESONANCE_GHZ (GHz)      2.409          2.475
SETTLE_TAU_NS (ns)       69.0           66.2
BIAS_DELAY_NS (ns)       52.6           52.6
gain_error_db (dB)       0.061          0.139
model_settle_error_pct   0.95           0.90
=======================  =============  ======================

The model follows the faulted transistors within 0.14 dB, so the model's rows
stay met. The fault is caught by the mismatch row of the transistors, and the
model carries its effect into every record made with its parameters.

6. Records
==========

``make model-records`` runs the model alone in Icarus with
model/domira_model_tt.txt: EN pulsed at a 10 us period and 20% duty over 100
us, and a gain and compression sweep from -40 to 0 dBm in 0.5 dB steps. The
results, with any misses, are written to doc/model_records.rst with the plots
doc/plots/model_duty.png and doc/plots/model_compression.png.

7. Limits
=========

The model is first order in its current. The transistors overshoot after an
EN edge (the wakeup bench's peak_ratio), which the model does not show, and
the model's supply current does not move with VDD inside a corner. The
re-enable is compared after 100 ns with EN low, by which VB and X have been
discharged. After a shorter drop inside the bypass interval the transistors
start from part of their bias, and the model always starts from none. The
bypass loss is an estimate, so the gain during the bypass is indicative only.

Compression is memoryless and has no AM-to-PM conversion. The transistors'
gain at P1dB + 3 dB rises slowly as the bias loop follows the drive. With the
last tone of domira_tone.sp held for 800 cycles (tt, extracted core, -5.35
dBm) it rose from 10.69 dB over the first 25 cycles to 10.77 dB at 290 ns, and
was still rising by about 0.004 dB in 40 ns. The compression bench and the
comparison tone are both measured 10 to 40 ns after the level is set, so the
model follows a tone of that age. A tone held for 300 ns or more gains about
0.08 dB beyond it, which the model does not show. The band
shape is fitted inside 2.40 to 2.48 GHz and is not checked outside it.

The supply current before EN is taken from the wake-up record, whose time
step is up to 500 ps. The former function record, at 10 ps, gave 0.118 uA at
tt against 0.142 uA here (model bench, e3eba13 and 9d83c2d). The powerdown
bench is the reference for the power-down current.

The function bench (benches/function.sp) prints its gain only when READY
rises at least 250 ns before its gain window, which opens 1 us after EN.
READY rises 590 to 621 ns after EN in the wake-up runs of section 3.3, so
the guard holds. The model bench no longer runs that deck.

In the tt run POWER_GOOD rose once in each span, 52.6 ns after EN, and
BIAS_DELAY_NS is 49.3 to 76.2 ns over the four corners. The bench takes the last rise in a span, so that a
pulse of POWER_GOOD at the EN edge is not taken for the start of the bias.
