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

* Input match, tuned once for 50 ohm at tt on the extracted core by
* make tune (Newton steps of make pcno), then frozen.
xlg   x lg domira_inductor lval=8.998n
xls   s_coil VSS domira_inductor lval=0.463n

* Drawn buses of the core, which Magic does not extract. Partial
* inductance of each bar from 2e-7 l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l),
* with metal 3 and 4 stacked (t = 2.1 um), the two halves of M1 in parallel:
*   S, bus 15.9 x 1.6 um a half (8.6 pH), plus the metal 2 sheets   5 pH
*   G, bus 15.9 x 1.2 um a half (9.0 pH), side strips and bars      6 pH
*   VSS, 2.3 um from the S port to the VSS port on the ring band   1 pH
* They are taken out of the lumped Lg and Ls, which are the coils alone.
* LSBUS holds the S bus and the VSS path in series (5 + 1 pH).
lsbus s s_coil 6p
lgbus lg lg_bus 6p

* Gate resistance of M1, which the kit's model leaves out (rgatemod = 0).
* 72 fingers of 4.26 um with a two-row poly contact bar at each end:
*   poly         48 * 4.26 / (12 * 0.15 * 72)                       1.58 ohm
*   finger ends  (35 + (152 + 9) || (152 + 36 + 9)) / 144           0.86 ohm
*   bars, strips and the metal 3 and 4 bus                          0.30 ohm
rgate lg_bus g 2.74

* output tank coil, with CD, RD and the match inside the core
xld   VDD d domira_inductor lval=1.5n

.ends domira_analog
