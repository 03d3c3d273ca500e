# domira

Domira is a 2.44 GHz low-noise amplifier hard macro in SKY130 for the receive
front end of a duty-cycled radio. It is a single-ended, inductively degenerated
cascode drawing 4 mA, with a constant-gm bias, a power-down pin, and a small
sequencer that shorts the gate-bias resistor during wake-up and then raises
READY. The input device is sized by power-constrained noise optimisation
(doc/noise_optimisation.rst).

## 1. Design

The signal path and its bias are shown below. M1 (nfet_01v8, 72 fingers of
4.26 um, L = 0.15 um) sits under the cascode M2. CB, Lg and Ls set a 50 ohm
input, and Ld with its shunt MIM CD, its damping resistor RD, C1 and C2 match
the drain to 50 ohm. The gate is biased from VB through RB (20 kohm
res_high_po), which joins the input at X, ahead of Lg, where it costs only
about Rs/RB of noise factor.

```
                                                          VDD
                                                           |
                                                    Ld || CD || RD
              CB        X        Lg   Rg      G            |       C1
  RF_IN -----||---------+-------LLLL--/\/\----+       D ---+------||------+---- RF_OUT
                        |                     |       |                   |
                        RB, with the          |   M2 -+-- VCAS            C2
                        bypass gate across it |       |                   |
                        |                     +-- M1 -+                  VSS
                        VB                            |
                        |                             Ls
   domira_bias          |                             |
   IREF, ICAS -----> M3 under replica M4, N = 4      VSS
                     VCAS from M5 fed by ICAS

   CLK, EN ----> domira_sequencer ----> BYPASS, READY
```

The mirror M3 (18 of M1's fingers) sits under a replica M4 of the cascode, and
M3's gate is taken from M4's drain, so that M3 runs at M1's drain-source
voltage. VCAS comes from its own branch fed by ICAS. EN low turns the bias off,
pulls VB, VCAS and X to VSS, and stops and clears the sequencer, so a re-enable
starts from the same state as a cold wake-up. RD (257 ohm at tt) lowers the
output tank's Q, so that S22 holds under -10 dB while the MIMs move at their
corners, and it keeps K above 1 against the drain-to-source coupling of the
drawn M2. The inductors are lumped models with a Q of 10 at 2.44 GHz, and every
capacitor is cap_mim_m3_1.

The sequencer is released by POWER_GOOD from the bias. POWER_GOOD is a copy of
the bias loop's output current (25 uA) against weak pull-downs, gated by a
comparator that holds it low until 0.56 of the supply passes an NMOS
threshold, so the logic is held clear until the loop runs and the supply is
above the level at which the kit cells count at 32 MHz (1.33 V at ss_cold,
1.22 V at tt, 1.09 V at ff_hot on a 100 us ramp). It falls within 1 ns of EN.
READY is the sequencer's one state bit and BYPASS its complement, so the two
can never agree. While the start-up runs, a kick device drives ICAS, so that
VCAS leads VB and VB rises without overshoot.

The core is drawn in Magic by layout/domira_core.tcl, with the passives placed
by layout/domira_core_passives.tcl. It holds the cascode pair, the mirror, the
VCAS diode, the bypass gate and switches, and the signal-path passives CB, RB,
CVB, CVC, CD, RD, C1 and C2, in 182.9 by 162.0 um, of which the transistors
take 67.0 by 46.8 um. M1 and M3 share one row as five segments of 18 fingers
(M1 M1 M3 M1 M1), and M2 and M4 the row above (M2 M2 M4 M2 M2). Every segment
is ended by a dummy finger abutted at the finger pitch, with its gate and
outer diffusion on VSS, so M3 and each part of M1 see the same drawn SA and SB
(`make stress` prints the mirror ratio with and without them) and no dummy
doubles a signal net's junction area in the extraction. Every DC path has via
arrays sized from its current at ff_hot, with the rating and the count beside
each stack. M1's six gate stacks carry arrays of cuts, which gives 3.07 ohm of
gate resistance, and the VCAS bars are fed from both ends. M2's strips are
trimmed to their via halves, which keeps the cascode node near 137 fF.

The coil terminals stand at the parts that each coil resonates with, because
the extraction holds capacitance only and a route's series R and L would be
left out. The output column stands at the end of the D bus, where M2's
drains, CD, RD, C1 and the D pin meet on one hub of metal 4 and 5. CD's
second plate is VDD, and Ld's VDD end lands beside the D pin, so the tank's
circulating current closes at the coil. The X pin stands at CB's bottom plate
on a short wide strap, and RB and the bypass switches join the plate on thin
track. The G bus stands 2 um below the S bus, off the S sheets. The hub (0.10
ohm and 8.6 pH), the X strap (0.04 ohm) and the drawn S and G buses (4.8 pH
and 2.5 pH) are simulated in spice/domira_analog.spice, with their arithmetic
beside them. The D bus and the VCAS feed (1.5 ohm and 14 pH) lie inside the
core, and `make route-runs` types them into a copy of the extraction, where
they move S21 by at most 0.02 dB (doc/design_review.rst, section 6). CB and
CVB lie above the transistors, CVC at the left end of the cascode row, CD
above the hub and C1 below it at the right, and C2 under the rows.

Lg and Ls were tuned once for 50 ohm at tt on the first extracted core and
frozen at 8.998 nH and 0.463 nH. On this drawing `make tune` finds the
optimum at 9.149 nH and 0.412 nH, where the noise figure at tt is 2.283 dB
against 2.287 dB with the frozen values (run at commit 99191d8, core
extracted). CD, C1 and C2 were retuned on this extraction for S22, with CD at
27.8 um (doc/design_failures.rst, notes 28 and 30). The core's pins are VDD,
VSS, EN, BYPASS, IREF, ICAS, RF_IN, RF_OUT and the coil terminals X, G, S and
D, with a second VDD landing for Ld beside D. The picture is
doc/plots/domira_core_layout.png.

The bias is drawn in Magic by layout/domira_bias.tcl, in 158.7 by 98.4 um,
with a p-tap ring on VSS and the PMOS rows apart from the NMOS. Its matched
devices stand in rows of kit devices whose every diffusion is ended by a
dummy finger abutted at the finger pitch: the NMOS loop devices as six equal
segments (MN3 MN1 MN2 MN2 MN1 MN3), the PMOS pair as five (MP2 MP2, MP1, MP2
MP2, with MP2 in its own wells at rs), and the output legs MP3, MPI and MPC in
one row on one centroid. R1 and R2 are the kit's poly and n-diffusion
resistors, and the thin resistors are straight pieces in series. IREF and ICAS
leave on metal 2 bands with via arrays sized from their current at ff_hot.
The picture is doc/plots/domira_bias_layout.png.

## 2. Results

The table below gives the figures at the four corners with the core, its
passives and the bias extracted from their layouts. The sparam, noise,
compression, wakeup and powerdown figures come from the runs of `make
datasheet` at commit e74fb05 (its wakeup run is a copy of the wakeup bench
that also saves BYPASS), and the startup, function, model and mismatch
figures from `signoff sim signoff/domira.toml startup function model mismatch`
at the four corners on commit 597ec26, whose circuits and layouts are those of
e74fb05. Every row of the specification is met. `signoff run
signoff/domira.toml` ends in SIGNOFF OPEN, because three goals of the
project's own are missed and listed in signoff/pending (section 6). The ss
corners run at 1.7 V and the ff corner at 1.9 V. A cell left empty is a row
that the specification judges at one corner only. Every figure below comes
from benches with VDD and VSS ideal at RF. The macro has no decoupling of its
own between them, Ls and C2 return through VSS, and with VDD and VSS each
through 1 nH and 0.1 ohm the amplifier oscillates (spur run at tt, datasheet,
sections 3 and 10).

| Parameter | tt | ss_hot | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| S21 at 2.44 GHz (dB) | 12.78 | 11.76 | 12.19 | 12.41 | at least 9, goal 11.9 |
| S11, worst in band (dB) | -21.5 | -20.8 | -22.2 | -20.4 | at most -7 |
| S22, worst in band (dB) | -18.3 | -11.0 | -11.3 | -11.2 | at most -10, goal -11 |
| K, least over 0.1 to 10 GHz | 23.9 | 26.4 | 26.5 | 22.8 | above 1 (stretch) |
| Noise figure at 2.44 GHz (dB) | 2.29 | 3.12 | 1.93 | 2.83 | at most 5, 3.5 at tt (stretch), goal 2.2 at tt |
| Input P1dB (dBm) | -8.4 | -8.6 | -9.3 | -7.3 | at least -22 |
| M2 peak VDS at the 1 dB point (V) | 1.86 | 1.59 | 1.74 | 1.92 | printed |
| RMS current in Ld and CD at the 1 dB point (mA) | 22.0, 11.3 | 18.8, 10.8 | 18.2, 10.5 | 24.5, 11.1 | printed |
| Settling after EN, worst of the wake-ups (us) | 0.34 | 0.48 | 0.51 | 0.28 | at most 1, goal 0.5 |
| Peak over settled supply current after an EN edge | 1.05 | 1.04 | 1.04 | 1.05 | under 2 (goal) |
| READY after EN (ns) | 621 | 652 | 652 | 621 | printed |
| Supply power (mW) | 9.47 | | | | at most 15 at tt |
| Power-down current, CLK running (uA) | | | | 0.814 | at most 5 at ff_hot, goal 1 |
| Drain current after a 10 us supply ramp (mA) | 3.97 | 3.75 | 2.88 | 5.39 | at least 2 |
| READY rises on 100 ns and 10 us ramps | 1 | 1 | 1 | 1 | exactly 1 |
| Gain after a sequenced wake-up (dB) | 12.77 | 11.73 | 12.16 | 12.41 | at least 9 |
| Model gain error, worst of four held-out tones (dB) | 0.061 | 0.089 | 0.125 | 0.022 | at most 0.5, goal 0.2 |
| Model settling error (%) | 0.88 | 0.67 | 1.76 | 0.67 | goal 10 (stretch) |

The settling figure is the worst of a cold wake-up, a wake-up after a 25 ns EN
drop inside the bypass, and a re-enable 100 ns after READY. With EN low and CLK
running, the whole macro draws 0.814 uA at ff_hot, of which the amplifier and
bias take 0.016 uA, the CLK pin buffer 0.429 uA, the clock gate 0.299 uA and
the rest of the logic 0.069 uA (powerdown run of make datasheet). The logic's
kit cells are simulated there from the kit's schematic cell netlists, without
the capacitance of their layout or of the wiring, so the switching shares read
low. Over 30 fixed-seed mismatch samples at tt the drain current stays
between 3.76 and 4.24 mA, against the limit of 3.6 to 4.4 mA. The 100 us
supply ramp runs outside CI (`make slow-ramp`), and READY rose exactly once with BYPASS low at
the end at each corner where it was run, before the bias was drawn
(doc/design_review.rst, section 3). Ld's RMS current is read in the coil and
includes its DC current. CD's is C dV/dt of D, with CD found by connection in
the simulated netlist. The drawn core has its own sign-off, `signoff run
signoff/domira_core.toml`, with DRC in KLayout and Magic, LVS, extraction, and
S21 with the core extracted at the four corners. The drawn bias has its own,
`signoff run signoff/domira_bias.toml`, with DRC in both tools, LVS and the
startup row with the bias extracted (3.97 mA at tt, `signoff sim
signoff/domira_bias.toml startup --corner tt`). The behavioural model
(model/domira_model.sv, doc/model.rst) is fitted from S21, the noise figure,
the compression sweep and a settled cold wake-up, and compared on tones at
2.40 and 2.48 GHz, at P1dB - 10 dB and P1dB + 3 dB, and on a re-enable, none
of which any parameter was fitted from. The sequencer's self-checking
testbench and reset test report no failure, no unknown output and no read
with BYPASS equal to READY, and the sequencer goes through the stock OpenROAD
flow (flow/run.sh) with no routing violation and positive setup and hold
slack at the slow and fast Liberty corners with a 5% derate. The datasheet is
doc/datasheet.rst, with tables and curves from `make datasheet` on this
drawing.

CI (.ci/run on a clean clone with an empty HOME) passed at commit ea28b93 in
2403 s on eight cores: 22 s for the Python packages, 686 s for `make typical`
and 1691 s for `make check`, with SIGNOFF PASS for the core and the bias and
SIGNOFF OPEN for domira on its three missed goals. That is over the 30-minute
aim, and it is listed in signoff/pending. It passed again at commit 1e44cb2,
which changes only documents, in 2714 s (26 s, 857 s and 1826 s). In `make
check` the eight startup runs of the two configurations share the machine
with the other benches, and each took 17.0 to 20.5 minutes of wall time over
the two runs (design_failures.rst, note 44).

Six faults are planted in copies of the project, and each must fail a check
that passes without it. They are listed below.

| Fault | Slip | Caught by |
|---|---|---|
| startup_not_gated | the gates of the bias start-up's pull-up and hold-down are strapped to the EN track beside enb in the drawing | power-down row at ff_hot (593 uA on a patched copy) |
| source_via_one_half | the via rows from M1's source sheets to the S bus are drawn under the two left segments only | mismatch row, drain current near 2 mA |
| mirror_short_finger | M3 is drawn with 17 fingers | LVS of the drawn core |
| replica_gate_on_vdd | the replica cascode's gate is on VDD in the schematic | LVS of the drawn core |
| output_strip_on_iref | one of MPC's drain strips in the bias's output row is strapped to the IREF band | LVS of the drawn bias |
| bypass_count_short | the sequencer's terminal count is one short, so READY comes a clock early | sequencer testbench |

On this drawing the layout slip source_via_one_half also moves the model: at
tt its fitted gain falls from 12.78 to 9.37 dB and its supply current from
5.27 to 3.39 mA (model bench on a patched copy, core extracted and bias as a
schematic, doc/model.rst, section 5), while the model's own rows stay met. The
slip takes every mismatch sample to 2.02 to 2.24 mA (`signoff sim` of the
mismatch bench at tt on a patched copy, before the bias was drawn).

The eleven crossing corners allowed by the specification's ranges are run
outside CI by `make crossings` on the extracted core, and every binding row is
met at each (doc/crossings.rst).

The plots in doc/plots are made by `make typical` and `make plots` from a tt
run with the core extracted, and `make layout-plot` draws the layout.

## 3. Ports

The macro's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V; no decoupling between them inside the macro (section 2) |
| RF_IN | input | 50 ohm RF input, DC blocked |
| RF_OUT | output | 50 ohm RF output, DC blocked |
| EN | input | high enables the amplifier, low powers it down and clears the sequencer |
| CLK | input | 32 MHz clock of the sequencer |
| READY | output | high once the bypass has been released |

## 4. Use

The project needs ngspice, xschem, Icarus Verilog, Magic, Netgen, KLayout and
the sign-off command `signoff` on PATH, the SKY130 kit under PDK_ROOT, and
Python 3 with the packages pinned in requirements.txt (installed into .venv by
make). `signoff run` is the project's sign-off. Only a last line of SIGNOFF
PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in
signoff/pending.

The main job builds the netlists, the layouts of the core and the bias and
the sequencer's gate-level netlist, runs every bench at the typical corner
with both blocks extracted, prints a table of its figures, and leaves the Touchstone file and
the plots under build/:

    make typical

The tests build the netlists, both layouts and the sequencer, run the
measurement code's tests and `signoff run` on every configuration in signoff/
side by side, print each one's log once all have ended, and print
signoff/pending:

    make check

CI (.ci/run) runs `make typical` on its clean clone and then `make check`, and
prints the wall time of the Python install, of each of the two commands, and
of the whole run.

The design runs below are kept out of CI.

| Target | Run |
|---|---|
| `make layout` | draws the core with its passives and the bias in Magic into build/layout/domira_core.gds and domira_bias.gds |
| `make layout-plot` | draws doc/plots/domira_core_layout.png and domira_bias_layout.png from the GDS with KLayout's Python module ($PYTHON_EXE) |
| `make tune` | extracts the core and prints its optimum Lg and Ls for a 50 ohm input at tt beside the frozen values, with S21, S11 and the noise figure at both; it never writes spice/domira_analog.spice |
| `make route-runs` | extracts the core, types each route of the table in scripts/route_runs.py into a copy of it (and shorts the analog level's hub and X strap in others), and prints S21, S22, K and the noise figure at tt and ss_hot beside the unchanged copy, which must equal the sparam and noise benches |
| `make pcno` | repeats the noise-figure sweep against M1's width and rewrites doc/noise_optimisation_table.rst |
| `make stress` | extracts the core and the bias, and prints the mirror ratio and the bias currents with and without each finger's drawn SA and SB at the four corners |
| `make slow-ramp` | runs the 100 us supply ramp with EN tied high and the sequencer as kit cells at the four corners, about 20 minutes a corner |
| `make crossings` | runs the short benches at the eleven crossing corners and rewrites doc/crossings_table.rst |
| `make datasheet` | runs the datasheet's benches at the four corners (and the leakage run at the Liberty file's corner) and rewrites doc/datasheet_tables.rst and its plots |
| `make plots` | copies the plots of the last `make typical` into doc/plots |

With the core and its passives extracted finger by finger, the longest single
runs are the startup bench (about 8 minutes of CPU at tt, two macros with the
sequencer as kit cells over 13 us) and the 100 us ramp of `make
slow-ramp` (about 20 minutes a corner), then the function and compression
benches.

## 5. Files

The sources are laid out as follows.

| Path | Contents |
|---|---|
| xschem/ | domira_bias and domira_core leaf cells with their symbols |
| layout/ | the Magic scripts that draw domira_core with its passives and domira_bias, and their drawing procedures |
| spice/domira_analog.spice | bias and core with the inductors, the gate resistance and the bus inductance |
| spice/domira.spice | domira_analog beside the sequencer, with kit buffer cells |
| spice/domira_sequencer_cosim.spice | the sequencer's RTL in Icarus through d_cosim |
| rtl/domira_sequencer.sv | power-on clear, kit clock gate, EN synchroniser, bypass counter and READY |
| model/ | the timed real-number model, its tt parameters and the model bench's wake-up and tone decks |
| tb/ | the sequencer's self-checking testbench and reset test |
| flow/ | the sequencer through the stock OpenROAD flow on sky130hd |
| benches/ | ngspice testbenches, one for each figure group |
| domira_meas/ | S-parameter, noise figure, compression and settling figures from the bench outputs |
| scripts/ | the width sweep, the extracted tunes of the input and output, the drawn-stress run, the crossings, the typical-corner run and the layout picture |
| signoff/ | sign-off configurations of the amplifier, the drawn core and the drawn bias, the locked limits and the pending list |
| crossings/ | the crossing corners, kept out of signoff/ so that CI does not run them |
| tests/ | tests of the measurement code, their known-answer decks, and the planted faults |
| doc/ | noise optimisation, crossings, design review, design failures and plots |

## 6. Open items

signoff/pending lists what is not built or not met yet: the assembled macro
with its pins and LEF. It also holds two goals of the project's own that the
core's drawing misses after three recorded attempts each: S21 of at least
11.9 dB at every corner (11.757 dB at ss_hot) and a noise figure of at most
2.2 dB at tt (2.288 dB), and, since the bias is simulated as drawn, the
settling goal of 0.5 us (0.508 us at ss_cold, where the specification's limit
is 1 us). Because these goals are missed, `signoff run signoff/domira.toml`
ends in SIGNOFF OPEN, not PASS. Two rows are junction
areas that Magic doubles, on X through the bypass's charge-compensation
devices and on rs through MP2's dummies, which make the simulated figures
slightly pessimistic. The last is the bias's output row, whose drawn SA and SB
move IREF by 1.14% at ss_cold, over the 1% aim (`make stress`). The VCAS
feed and the D bus lie inside the core, and only `make route-runs` holds them,
as estimates typed into a copy of the extraction. No row judges the macro
with inductance in its supply and ground. The spur run (benches/spur.sp) has
no row and is run with `signoff sim` outside the sign-off run, and it gives no
spur figure, because the macro oscillates in its supply condition (section
2). The wakeup and function benches keep the sequencer in d_cosim, so the
logic's own supply current is left out of their supply current. The
powerdown, startup and spur benches use its gate-level netlist as kit cells.
