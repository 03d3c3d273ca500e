#!/usr/bin/env python3
# ------------------------------------------------------------------
# pcno.py : noise figure against M1 width at a fixed 4 mA
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from domira_meas.noise import noise_factor

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
WORK = ROOT / "build" / "pcno"
TABLE = ROOT / "doc" / "noise_optimisation_table.rst"

F0 = 2.44e9
OMEGA = 2 * math.pi * F0
RS = 50.0
DRAIN_A = 4.0e-3
FINGERS_M1 = 72
FINGERS_M3 = 18
LENGTH_UM = 0.15
TOXE_M = 4.148e-9
EPS_OX = 3.9 * 8.854e-12

# ------------------------------------------------------------------
# Netlist variants
# ------------------------------------------------------------------

BIAS = """* ideal bias for the width sweep only
.subckt domira_bias VDD VSS EN IREF ICAS
iref VDD IREF {iref}
icas VDD ICAS 100u
.ends domira_bias
"""


def core_variant(finger_um):
    text = (ROOT / "build" / "netlist" / "domira_core.spice").read_text()
    for name, fingers in (("XM1", FINGERS_M1), ("XM2", FINGERS_M1), ("XM3", FINGERS_M3),
                          ("XM4", FINGERS_M3), ("XM5", 1)):
        text, count = re.subn(rf"^({name} .*? W=)\S+", rf"\g<1>{fingers * finger_um:.4f}",
                              text, flags=re.M)
        if count != 1:
            sys.exit(f"pcno: device {name} not found once in domira_core.spice")
    return text


def gate_resistance(finger_um):
    # poly at 48 ohm/sq, fingers contacted at both ends, then the drawn finger
    # ends (0.86 ohm) and metal (0.30 ohm), which do not scale with the finger
    return 48 * finger_um / (12 * LENGTH_UM * FINGERS_M1) + 1.16


def analog_variant(lg_nh, ls_nh, finger_um):
    text = (ROOT / "spice" / "domira_analog.spice").read_text()
    text, count = re.subn(r"^(rgate \S+ \S+ )\S+", rf"\g<1>{gate_resistance(finger_um):.3f}",
                          text, flags=re.M)
    if count != 1:
        sys.exit("pcno: gate resistance not found once in domira_analog.spice")
    for node, value in (("xlg", lg_nh), ("xls", ls_nh)):
        text, count = re.subn(rf"^({node} .*lval=)\S+", rf"\g<1>{value:.4f}n", text, flags=re.M)
        if count != 1:
            sys.exit(f"pcno: inductor {node} not found once in domira_analog.spice")
    return text


HEADER = """* pcno point
.lib {models} tt
.include core.spice
.include bias.spice
.include analog.spice
.param iref={iref}
vdd vdd 0 1.8
ven en 0 1.8
vbyp byp 0 0
xdut vdd 0 rf_in rf_out en byp power_good domira_analog
cpadin rf_in 0 100f
cpadout rf_out 0 100f
"""

SPARAM = """vp1 rf_in 0 dc 0 ac 1 portnum 1 z0 50
vp2 rf_out 0 dc 0 ac 0 portnum 2 z0 50
.control
set num_threads=1
op
print l.xdut.xls.l1#branch
sp lin 3 2.43e9 2.45e9
let zin = 50 * (1 + s_1_1) / (1 - s_1_1)
print real(zin)[1] imag(zin)[1] db(s_2_1)[1] db(s_1_1)[1]
.endc
.end
"""

NOISE = """vsrc src 0 dc 0 ac 1
rsrc src rf_in 50 noisy=0
rload rf_out 0 50 noisy=0
.control
set num_threads=1
noise v(rf_out) vsrc lin 3 2.43e9 2.45e9
setplot noise1
print inoise_spectrum[1]
.endc
.end
"""


def simulate(body, iref, lg_nh, ls_nh, finger_um):
    folder = WORK / f"finger_{finger_um:.2f}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "core.spice").write_text(core_variant(finger_um))
    (folder / "bias.spice").write_text(BIAS)
    (folder / "analog.spice").write_text(analog_variant(lg_nh, ls_nh, finger_um))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (folder / "point.sp").write_text(HEADER.format(models=MODELS, iref=iref) + body)
    run = subprocess.run(["ngspice", "-b", "point.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=300)
    values = re.findall(r"^\S+\s*=\s*(\S+)", run.stdout, re.M)
    if run.returncode != 0 or not values:
        sys.exit(f"pcno: ngspice failed at finger {finger_um} um\n{run.stdout[-2000:]}")
    return [float(v) for v in values]


# ------------------------------------------------------------------
# Input match
# ------------------------------------------------------------------

def match_input(measure, lg_nh, ls_nh, label):
    """Newton steps on Zin, with X moved by Lg and R mostly by Ls.

    measure(lg_nh, ls_nh) gives the drain current, Re and Im of Zin, S21 and
    S11 at 2.44 GHz. Returns the tuned Lg and Ls with the drain current there.
    The slope of R against Ls starts near wT and is then taken from each step.
    """
    slope_r = 120.0
    for _ in range(12):
        drain, real, imag, s21, s11 = measure(lg_nh, ls_nh)
        if abs(real - RS) < 0.3 and abs(imag) < 0.3:
            return lg_nh, ls_nh, drain
        lg_nh -= imag / OMEGA * 1e9
        step = (RS - real) / slope_r
        ls_nh = max(0.05, ls_nh + step)
        previous = real
        new_real = measure(lg_nh, ls_nh)[1]
        if abs(step) > 1e-4:
            slope_r = max(20.0, (new_real - previous) / step)
    sys.exit(f"pcno: input match did not converge at {label}")


# ------------------------------------------------------------------
# One width: 4 mA, then a 50 ohm input
# ------------------------------------------------------------------

def tune(finger_um, lg_nh=9.4, ls_nh=0.45):
    iref = DRAIN_A / 4
    for _ in range(3):
        drain = simulate(SPARAM, iref, lg_nh, ls_nh, finger_um)[0]
        iref *= DRAIN_A / drain

    lg_nh, ls_nh, drain = match_input(lambda lg, ls: simulate(SPARAM, iref, lg, ls, finger_um),
                                      lg_nh, ls_nh, f"finger {finger_um} um")

    # Ls's loss moves the source, so the current is trimmed once more
    iref *= DRAIN_A / drain
    drain, real, imag, s21, s11 = simulate(SPARAM, iref, lg_nh, ls_nh, finger_um)
    inoise = simulate(NOISE, iref, lg_nh, ls_nh, finger_um)[0]
    nf_db = 10 * math.log10(noise_factor(inoise))
    return dict(finger=finger_um, width=FINGERS_M1 * finger_um, drain=drain * 1e3,
                rgate=gate_resistance(finger_um),
                iref=iref * 1e6, lg=lg_nh, ls=ls_nh, nf=nf_db, s21=s21, s11=s11)


# ------------------------------------------------------------------
# Sweep and table
# ------------------------------------------------------------------

def main():
    cox = EPS_OX / TOXE_M
    width_opt = 1 / (3 * OMEGA * LENGTH_UM * 1e-6 * cox * RS)
    cgs = 2 / 3 * width_opt * LENGTH_UM * 1e-6 * cox
    q_source = 1 / (OMEGA * cgs * RS)
    finger_opt = width_opt * 1e6 / FINGERS_M1
    factors = (0.56, 0.64, 0.72, 0.80, 0.88, 0.96, 1.04, 1.12)
    fingers = [round(finger_opt * factor, 2) for factor in factors]

    # one ngspice thread a width, four widths at a time
    with ProcessPoolExecutor(max_workers=4) as pool:
        rows = list(pool.map(tune, fingers))
    for row in rows:
        print(f"finger {row['finger']:5.2f} um  W {row['width']:6.1f} um  ID {row['drain']:.3f} mA  "
              f"Lg {row['lg']:.3f} nH  Ls {row['ls']:.3f} nH  NF {row['nf']:.3f} dB  "
              f"S21 {row['s21']:.2f} dB", flush=True)

    best = min(rows, key=lambda r: r["nf"])
    lines = [
        ".. Generated by scripts/pcno.py (make pcno); do not edit.",
        "",
        f"Cox = {cox * 1e3:.2f} fF/um2 from toxe = {TOXE_M * 1e9:.3f} nm. "
        f"W_opt = {width_opt * 1e6:.1f} um, Cgs = {cgs * 1e15:.0f} fF, Qs = {q_source:.2f}.",
        "",
        ".. table:: Noise figure against M1 width at 4 mA, tt, 1.8 V, 27 C, schematic",
        "",
        "   ========  ========  =======  ========  =======  ========  =======  =======  =======",
        "   Finger    W         ID       IREF      Rg       Lg        Ls       NF       S21",
        "   (um)      (um)      (mA)     (uA)      (ohm)    (nH)      (nH)     (dB)     (dB)",
        "   ========  ========  =======  ========  =======  ========  =======  =======  =======",
    ]
    for r in rows:
        lines.append(f"   {r['finger']:<8.2f}  {r['width']:<8.1f}  {r['drain']:<7.3f}  "
                     f"{r['iref']:<8.1f}  {r['rgate']:<7.2f}  {r['lg']:<8.3f}  {r['ls']:<7.3f}  {r['nf']:<7.3f}  "
                     f"{r['s21']:<7.2f}")
    lines.append("   ========  ========  =======  ========  =======  ========  =======  =======  =======")
    lines.append("")
    lines.append(f"Lowest noise figure: {best['nf']:.3f} dB at fingers of {best['finger']:.2f} um "
                 f"(W = {best['width']:.1f} um).")
    TABLE.write_text("\n".join(lines) + "\n")
    print(f"lowest NF {best['nf']:.3f} dB at finger {best['finger']:.2f} um; wrote {TABLE}")


if __name__ == "__main__":
    main()
