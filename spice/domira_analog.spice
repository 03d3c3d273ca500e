* ------------------------------------------------------------------
* domira_analog.spice : amplifier with bias, passives and wire loads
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
* Estimated wire loads of the core
* ------------------------------------------------------------------

* Ideal capacitors stand in for the core's routing until it is drawn and
* extracted. This subcircuit is then removed.
.subckt domira_core_wires VSS VB X G S D VCAS
CG    G    VSS  30f
CS    S    VSS  30f
CD    D    VSS  30f
CX    X    VSS  10f
CVB   VB   VSS  5f
CVCAS VCAS VSS  10f
.ends domira_core_wires

* ------------------------------------------------------------------
* Analog level
* ------------------------------------------------------------------

.subckt domira_analog VDD VSS RF_IN RF_OUT EN BYPASS

* bias and core
xbias VDD VSS EN iref icas domira_bias
xcore VDD VSS EN BYPASS iref icas vb x g s d vcas domira_core
xwires VSS vb x g s d vcas domira_core_wires

* gate bias, 20 kohm at X adds about Rs/RB to the noise factor
xrb   vb x VSS sky130_fd_pr__res_high_po w=0.35 l=20.5
xcb   RF_IN x  sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6

* input match
xlg   x lg domira_inductor lval=9.98n
xls   s VSS domira_inductor lval=0.43n

* Gate resistance of M1, which the kit's model leaves out (rgatemod = 0).
* 72 fingers of 4.26 um contacted at both ends, 48 ohm/sq poly:
* 48 * 4.26 / (12 * 0.15 * 72) = 1.58 ohm, plus 0.24 ohm of contacts.
rgate lg g 1.82

* output tank and match
xld   VDD d domira_inductor lval=1.5n
xcd   d VSS sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
xc1   d RF_OUT sky130_fd_pr__cap_mim_m3_1 w=41.7 l=41.7
xc2   RF_OUT VSS sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3

* bias decoupling
xcvb  vb VSS sky130_fd_pr__cap_mim_m3_1 w=70.6 l=70.6
xcvc  vcas VSS sky130_fd_pr__cap_mim_m3_1 w=49.9 l=49.9

.ends domira_analog
