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
xbias VDD VSS EN iref_bias icas POWER_GOOD domira_bias
* IREF is read in viref, because the drawn bias is extracted finger by finger
viref iref_bias iref 0
* CB, RB, the output match and the bias decoupling are inside the core
xcore VDD VSS EN BYPASS iref icas RF_IN RF_OUT x g s d domira_core

* VCAS feed from the decoupling MIM at the left end of the cascode row
* to M2's gate bars, which the capacitance-only extraction leaves out.
* Cuts at 4.5 ohm (via 1), 3.41 ohm (via 2 and 3) and 0.38 ohm (via 4):
*   CVC's tab, via 4 (9 cuts)                                    0.04 ohm
*   metal 5 rail 18.7 x 5.1 um over the channel to the rows      0.10 ohm
*   left end, via 4 (3 cuts), stack of 31, 10 and 10 cuts        0.95 ohm
*   right end, 67 um more of the rail, via 4 (3 cuts), stack     1.33 ohm
*   both ends in parallel                                        0.56 ohm
*   two metal 1 bars 0.41 x 64.7 um, fed at both ends, load
*   spread along them (9.9 ohm / 12)                             0.82 ohm
* Inductance: bars (72.7 pH each, 30 pH mutual, (L + M)/2 / 12)  4.3 pH,
* the rail to the rows 8.5 pH, and the left stack in parallel with the
* 67 um rail (48 pH) about 1 pH.
* The feed (1.5 ohm, 14 pH) lies between CVC and the bars, both inside
* the core, so it cannot be inserted at this level and is not simulated.

* Input match, tuned once for 50 ohm at tt on the extracted core by
* make tune (Newton steps of make pcno), then frozen.
xlg   x_coil lg domira_inductor lval=8.998n
xls   s_coil VSS domira_inductor lval=0.463n

* Drawn buses of the core, which Magic does not extract. The buses on
* metal 3 and 4 were about 1.3 pH (S) and 1.0 pH (G) effective in the
* drawing of two halves of 36 fingers. The rows of four segments make them
* longer, and the partial-inductance formula 2e-7 l (ln(2l/(w+t)) + 0.5 +
* 0.2235 (w+t)/l), with each bus fed at the middle and the current taken
* off along it, gives 1.24 times as much for S and 1.29 times for G. The
* G bus stands 2 um below the S bus, so the S strap crosses it:
*   S, bus 59.7 x 1.6 um                                            1.6 pH
*   S, metal 4 strap 7.2 x 2 um to the port at the lower edge       3.2 pH
*   G, bus 63.7 x 1.2 um                                            1.3 pH
*   G, metal 4 strap 3.6 x 2 um to the port at the lower edge       1.2 pH
* Nothing is drawn between the S and VSS ports, so no VSS leg is added.
* They are taken out of the lumped Lg and Ls, which are the coils alone.
lsbus s s_coil 4.8p
lgbus lg lg_bus 2.5p

* X pin on a strap of metal 3 and 4, 2 x 8 um, at CB's bottom plate. Lg
* landing on metal 4 crosses 109 via 3 cuts (0.031 ohm) and 1 um of the
* metal 3 strap (0.006 ohm); the strap's inductance is under 0.5 pH.
* RB and the bypass switches join the plate on thin track.
rxpin x_coil x 0.04

* Gate resistance of M1, which the kit's model leaves out (rgatemod = 0).
* 72 fingers of 4.26 um with a two-row poly contact bar at each end:
*   poly         48 * 4.26 / (12 * 0.15 * 72)                     1.58 ohm
*   finger ends  (35 + (152 + 9) || (152 + 36 + 9)) / 144         0.86 ohm
*   six stacks of 9 via 1 and 4 via 2 cuts, (4.5/9 + 3.41/4) / 6  0.23 ohm
*   metal 1 bars, and side strips 1.2 um wide down to the G bus   0.18 ohm
*   G bus on metal 3 and 4, fed at the middle, six taps           0.14 ohm
*   metal 4 strap to the port                                     0.08 ohm
rgate lg_bus g 3.07

* Output tank coil. Ld lands on the D pin and on the VDD landing beside
* it, both at the core's right edge. M2's drains, CD, C1 and RD meet on
* one hub of metal 4 and 5 (5.8 um wide, 81 via 4 cuts along it), and
* CD's second plate is VDD, so the tank's current closes through the
* landing. From the pins to the parts, with metal 4 and 5 in parallel at
* 0.0177 ohm a square and metal 3 at 0.047:
*   hub from the D pin to CD's bar centre, 19.1 x 5.8 um    0.058 ohm  8.3 pH
*   VDD pad on metal 4 (162 via 3 cuts)                      0.021 ohm
*   VDD landing on metal 3 to CD's plate, 3.9 x 8 um         0.023 ohm  0.3 pH
* C1's bar centre stands 19.8 um from the D pin and RD's head 1.4 um.
* The D bus (metal 3, 1.8 um wide, 65 via 3 cuts into the hub) and the
* hub from its foot to CD are in series with M2's drains only, so they
* are not between a coil and its tank and are not simulated here:
*   bus 63 um, drain current taken off along it        0.66 ohm   18 pH
*   hub foot to CD's bar, 26 x 5.8 um                   0.08 ohm   12 pH
* Typed into a copy of the extraction (make route-runs) they move S21
* by 0.002 dB at tt and ss_hot.
xld   VDD d_coil domira_inductor lval=1.5n
ltank d_coil d_hub 8.6p
rtank d_hub d 0.10

.ends domira_analog
