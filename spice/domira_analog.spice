* ------------------------------------------------------------------
* domira_analog.spice : amplifier with bias, passives and bus parasitics
* ------------------------------------------------------------------

* ------------------------------------------------------------------
* Lumped inductor, Q = 10 at 2.44 GHz
* ------------------------------------------------------------------

.subckt domira_inductor A B lval=1n
.param rloss = {2 * 3.14159265 * 2.44e9 * lval / 10}
L1 A M {lval}
R1 M B {rloss}
.ends domira_inductor

* ------------------------------------------------------------------
* Analog level
* ------------------------------------------------------------------

.subckt domira_analog VDD VSS RF_IN RF_OUT EN BYPASS POWER_GOOD

* bias and core
xbias VDD VSS EN iref icas POWER_GOOD domira_bias
* CB, RB, the output match and the bias decoupling are inside the core
xcore VDD VSS EN BYPASS iref icas RF_IN RF_OUT x g s d domira_core

* VCAS feed from the decoupling MIM's landing at the core's right edge
* to M2's gate bars, which the capacitance-only extraction leaves out.
* Cuts at 4.5 ohm (via 1), 3.41 ohm (via 2 and 3) and 0.38 ohm (via 4):
*   right end, stack of 31, 10 and 10 cuts                        0.88 ohm
*   left end, via 4 (3 cuts) twice, 67 um metal 5 rail, stack     1.52 ohm
*   both ends in parallel                                         0.56 ohm
*   two metal 1 bars 0.41 x 64.7 um, fed at both ends, load
*   spread along them (9.9 ohm / 12)                              0.82 ohm
* Inductance: bars (72.7 pH each, 30 pH mutual, (L + M)/2 / 12)  4.3 pH,
* and the right stack and strap in parallel with the rail (48 pH)  1.9 pH.
* The feed (1.4 ohm, 6 pH) now lies between CVC and the bars, both inside
* the core, so it cannot be inserted at this level and is not simulated.

* Input match, tuned once for 50 ohm at tt on the extracted core by
* make tune (Newton steps of make pcno), then frozen.
xlg   x lg domira_inductor lval=8.998n
xls   s_coil VSS domira_inductor lval=0.463n

* Drawn buses of the core, which Magic does not extract. The buses on
* metal 3 and 4 were about 1.3 pH (S) and 1.0 pH (G) effective in the
* drawing of two halves of 36 fingers. The rows of four segments make them
* longer, and the partial-inductance formula 2e-7 l (ln(2l/(w+t)) + 0.5 +
* 0.2235 (w+t)/l), with each bus fed at the middle and the current taken
* off along it, gives 1.24 times as much for S and 1.29 times for G:
*   S, bus 61 x 1.6 um                                              1.6 pH
*   S, metal 4 strap 3.6 x 2 um to the port at the lower edge       1.2 pH
*   G, bus 62 x 1.2 um                                              1.3 pH
*   G, metal 4 strap 5.6 x 2 um to the port at the lower edge       2.2 pH
* Nothing is drawn between the S and VSS ports, so no VSS leg is added.
* They are taken out of the lumped Lg and Ls, which are the coils alone.
lsbus s s_coil 2.8p
lgbus lg lg_bus 3.5p

* Gate resistance of M1, which the kit's model leaves out (rgatemod = 0).
* 72 fingers of 4.26 um with a two-row poly contact bar at each end:
*   poly         48 * 4.26 / (12 * 0.15 * 72)                     1.58 ohm
*   finger ends  (35 + (152 + 9) || (152 + 36 + 9)) / 144         0.86 ohm
*   six stacks of 9 via 1 and 4 via 2 cuts, (4.5/9 + 3.41/4) / 6  0.23 ohm
*   metal 1 bars and side strips                                  0.09 ohm
*   G bus on metal 3 and 4, fed at the middle, six taps           0.14 ohm
*   metal 4 strap to the port                                     0.13 ohm
rgate lg_bus g 3.03

* output tank coil, with CD, RD and the match inside the core
xld   VDD d domira_inductor lval=1.5n

.ends domira_analog
