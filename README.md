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
input, and Ld with its shunt MIM, C1 and C2 match the drain to 50 ohm. The gate
is biased from VB through RB (20 kohm res_high_po), which joins the input at X,
ahead of Lg, where it costs only about Rs/RB of noise factor.

```
                                                          VDD
                                                           |
                                                      Ld || CD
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
pulls VB and VCAS to VSS, and stops and clears the sequencer. The inductors are
lumped models with a Q of 10 at 2.44 GHz, and every capacitor is
cap_mim_m3_1.

## 2. Results

The table below gives the figures at tt (1.8 V, 27 C). They come from
`make typical`, which runs each bench named through
`signoff sim signoff/domira.toml BENCH --corner tt` on the schematic (leaf cells
netlisted from xschem, with estimated wire loads and M1's gate resistance).

| Parameter | Bench | Value | Limit |
|---|---|---|---|
| Forward gain S21 at 2.44 GHz | sparam | 15.76 dB | at least 9 dB |
| Input reflection S11, worst over 2.40 to 2.48 GHz | sparam | -25.9 dB | at most -7 dB |
| Rollett K, least over 0.1 to 10 GHz | sparam | 10.7 | above 1 (stretch) |
| Noise figure at 2.44 GHz | noise | 2.06 dB | at most 5 dB, 3.5 dB stretch |
| Input 1 dB compression point | compression | -10.1 dBm | at least -22 dBm |
| Supply power, enabled and settled | wakeup | 9.44 mW | at most 15 mW |
| Supply current within 2% of final, from EN | wakeup | 0.34 us | at most 1 us |
| Drain current after a slow supply ramp | startup | 3.99 mA | at least 2 mA |
| Transducer gain after a sequenced wake-up | function | 15.76 dB | at least 9 dB |

The next table gives the same rows at the four corners, from
`signoff sim signoff/domira.toml BENCH --corner tt,ss_hot,ss_cold,ff_hot` on the
schematic. The ss corners run at 1.7 V and the ff corner at 1.9 V.

| Parameter | tt | ss_hot | ss_cold | ff_hot |
|---|---|---|---|---|
| S21 (dB) | 15.76 | 14.54 | 15.01 | 15.31 |
| S11, worst in band (dB) | -25.9 | -23.4 | -26.1 | -23.4 |
| Noise figure (dB) | 2.06 | 2.78 | 1.72 | 2.55 |
| Input P1dB (dBm) | -10.1 | -10.3 | -11.1 | -9.1 |
| Settling after EN (us) | 0.34 | 0.56 | 0.40 | 0.30 |
| Supply power (mW) | 9.44 | 8.41 | 6.47 | 13.50 |
| Drain current after supply ramp (mA) | 3.99 | 3.76 | 2.89 | 5.42 |
| Gain after sequenced wake-up (dB) | 15.76 | 14.53 | 14.97 | 15.33 |

With EN low, the supply current at ff_hot is 0.018 uA (powerdown bench, limit
5 uA). Over 30 fixed-seed mismatch samples at tt, the drain current stays
between 3.83 and 4.32 mA with a sample sigma of 0.094 mA, or 2.3% (mismatch
bench, limit 3.6 to 4.4 mA). Every figure
above is from the schematic. No layout is drawn yet, and the behavioural model
does not exist yet.

The plots in doc/plots are made by `make plots` from the last typical run.

## 3. Ports

The macro's pins are listed below.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| RF_IN | input | 50 ohm RF input, DC blocked |
| RF_OUT | output | 50 ohm RF output, DC blocked |
| EN | input | high enables the amplifier, low powers it down and clears the sequencer |
| CLK | input | 32 MHz clock of the sequencer |
| READY | output | high once the bypass has been released |

## 4. Use

The project needs ngspice, xschem, Icarus Verilog and the sign-off command
`signoff` on PATH, the SKY130 kit under PDK_ROOT, and Python 3 with the packages
pinned in requirements.txt (installed into .venv by make). `signoff run` is the
project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending.

The main job runs every bench at the typical corner, prints the table above, and
leaves the Touchstone file and the plots under build/:

    make typical

The tests build the netlists and the sequencer, run the measurement code's tests,
run `signoff run` on every configuration in signoff/, and print signoff/pending:

    make check

`make pcno` repeats the noise-figure sweep against M1's width and rewrites
doc/noise_optimisation_table.rst.

On this machine `make check` took 95 s of wall time on eight cores in a clean
clone (.ci/run), and `signoff run signoff/domira.toml` alone took 219 s when
pinned to two cores (taskset -c 0,1, -j 2). The longest single runs are the
function bench (about 45 s of CPU) and the compression bench (52 s at ss_hot,
with its post script).

## 5. Files

The sources are laid out as follows.

| Path | Contents |
|---|---|
| xschem/ | domira_bias and domira_core leaf cells with their symbols |
| spice/domira_analog.spice | bias and core with RB, CB, the matching network, decoupling, inductors and wire loads |
| spice/domira.spice | domira_analog beside the sequencer in d_cosim, with kit buffer cells |
| rtl/domira_sequencer.sv | clock gate, EN synchroniser, bypass counter and READY |
| benches/ | ngspice testbenches, one for each figure group |
| domira_meas/ | S-parameter, noise figure, compression and settling figures from the bench outputs |
| scripts/ | the width sweep (pcno.py) and the typical-corner run (typical.py) |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code, their known-answer decks, and the planted faults |
| doc/ | noise optimisation, design review, design failures and plots |

## 6. Open items

Every row of the specification that is not yet met and every part not yet built
stands in signoff/pending with its reason. These are the behavioural model, the
sequencer's own bench, reset test and flow, the core layout with its extraction
and its planted fault, the planted logic fault, and the gate-level power-down
run of the sequencer.
