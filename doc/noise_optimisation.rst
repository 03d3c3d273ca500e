.. ------------------------------------------------------------------
.. noise_optimisation.rst : sizing of M1 at a fixed 4 mA
.. ------------------------------------------------------------------

===============================
Domira noise optimisation of M1
===============================

1. Method
=========

M1 is sized by power-constrained noise optimisation, as in section 2.4 of
*Design and Simulation of MOS Low-Noise Amplifiers (LNA) for Radio-Frequency
Front Ends*. The drain current is fixed at 4 mA, the input is held at 50 ohm
by Lg and Ls, and the width is chosen for the lowest noise figure under that
constraint. The thesis finds the optimum near a source Q of 4.5, which gives

    W_opt = 1 / (3 w0 L Cox Rs)

with w0 = 2 pi 2.44 GHz, L = 0.15 um and Rs = 50 ohm.

2. Starting point
=================

The kit's nfet_01v8 model gives toxe = 4.148 nm, so Cox = 8.32 fF/um2. Then
W_opt = 348 um, the intrinsic Cgs = (2/3) W L Cox = 290 fF, and the source Q,
1 / (w0 Cgs Rs), is 4.50. The device is drawn as 72 fingers, so the finger at
W_opt is 4.84 um. The mirror device M3 is 18 of the same fingers, so that the
mirror ratio holds as the finger width changes.

3. Width sweep
==============

The sweep changes the finger width of M1, M2, M3, M4 and the VCAS diode M5
together, from 0.56 to 1.12 times W_opt, on the schematic at tt, 1.8 V and
27 C. At each width an ideal reference current is trimmed until M1 carries
4.000 mA, then Lg and Ls are retuned by Newton steps until the input impedance
at 2.44 GHz is 50 ohm within 0.3 ohm in both parts, and the current is trimmed
once more. M1's gate resistance, which the kit's model leaves out, is scaled
with the finger width (poly at 48 ohm/sq, fingers contacted at both ends, and
1.16 ohm of finger ends, contacts and metal taken from the drawn core), so that
long fingers carry their noise penalty. The sweep runs on the schematic of the
core with no wire loads, and with the output network and damping resistor of
the finished amplifier. The noise figure is taken from .noise with a noiseless
source, whose 290 K share is added afterwards.

The table below is written by `make pcno` (scripts/pcno.py) and is included
here unchanged.

.. include:: noise_optimisation_table.rst

4. Choice
=========

The simulated minimum lies at fingers of 4.26 um (W = 306.7 um, 0.88 W_opt),
and this width is kept. The curve is flat there: the noise figure is the same
within 0.001 dB at 0.96 W_opt and moves by less than 0.02 dB between 0.80 and
1.04 W_opt. Note that the minimum falls below W_opt rather than a few percent
above it, as the thesis's analysis predicts. The thesis's estimate rests on the
long-channel noise model, and the kit's BSIM4 model uses its holistic
channel-noise model (tnoimod = 1) at L = 0.15 um. The sweep gives the figures
only and does not split them into their sources.

The sweep's Lg and Ls hold for the schematic alone. On the extracted core the
gate sees more capacitance from its drawn bus, and ``make tune`` gives
Lg = 8.998 nH and Ls = 0.463 nH at this width, which are frozen in
spice/domira_analog.spice. The noise figure of the finished amplifier, with its
own bias, the power-down and bypass devices and the core extracted, is 2.17 dB
at tt (``signoff sim signoff/domira.toml noise --corner tt``), 0.02 dB above
the sweep's figure for the same width.
