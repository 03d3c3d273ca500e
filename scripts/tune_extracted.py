#!/usr/bin/env python3
# ------------------------------------------------------------------
# tune_extracted.py : Lg and Ls for 50 ohm on the extracted core
# ------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

from domira_meas.noise import noise_factor
from scripts.pcno import HEADER, NOISE, RS, SPARAM

ROOT      = Path(__file__).resolve().parent.parent
PDK_ROOT  = os.environ.get("PDK_ROOT", "/opt/pdk")
MODELS    = f"{PDK_ROOT}/sky130A/libs.tech/combined/sky130.lib.spice"
WORK      = ROOT / "build" / "tune"
EXTRACTED = ROOT / "build" / "extracted" / "domira_core.spice"
BIAS      = ROOT / "build" / "netlist" / "domira_bias.spice"
ANALOG    = ROOT / "spice" / "domira_analog.spice"


def lumped(text, node):
    match = re.search(rf"^{node} .*lval=(\S+?)n\s*$", text, flags=re.M)
    if not match:
        sys.exit(f"tune: inductor {node} not found in {ANALOG.name}")
    return float(match.group(1))


def analog_variant(lg_nh, ls_nh):
    text = ANALOG.read_text()
    for node, value in (("xlg", lg_nh), ("xls", ls_nh)):
        text, count = re.subn(rf"^({node} .*lval=)\S+", rf"\g<1>{value:.4f}n", text, flags=re.M)
        if count != 1:
            sys.exit(f"tune: inductor {node} not found once in {ANALOG.name}")
    return text


def simulate(body, lg_nh, ls_nh):
    WORK.mkdir(parents=True, exist_ok=True)
    (WORK / "core.spice").write_text(EXTRACTED.read_text())
    (WORK / "bias.spice").write_text(BIAS.read_text())
    (WORK / "analog.spice").write_text(analog_variant(lg_nh, ls_nh))
    (WORK / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (WORK / "point.sp").write_text(HEADER.format(models=MODELS, iref=0) + body)
    run = subprocess.run(["ngspice", "-b", "point.sp"], cwd=WORK, capture_output=True,
                         text=True, timeout=600)
    values = re.findall(r"^\S+\s*=\s*(\S+)", run.stdout, re.M)
    if run.returncode != 0 or not values or "error" in run.stdout.lower():
        sys.exit(f"tune: ngspice failed\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return [float(v) for v in values]


# ------------------------------------------------------------------
# Input match
# ------------------------------------------------------------------

# Probe offsets for the Jacobian, and the largest step taken at once
PROBE_LG_NH   = 0.05
PROBE_LS_NH   = 0.01
LIMIT_LG_NH   = 0.5
LIMIT_LS_NH   = 0.1
LEAST_LS_NH   = 0.05
TOLERANCE_OHM = 0.3
ITERATIONS    = 12
HALVINGS      = 4


def residual(point):
    return point[1] - RS, point[2]


def size(error):
    return math.hypot(*error)


def match_input(measure, lg_nh, ls_nh):
    """Newton steps on Re and Im of Zin with a Jacobian probed at every step.

    On the extracted core Ls moves the reactance and Lg the resistance by as
    much as each moves its own part, so a step that treats them apart
    oscillates. The step is bounded and halved until the error falls.
    Returns Lg, Ls and the steps taken.
    """
    point = measure(lg_nh, ls_nh)
    history = [(lg_nh, ls_nh, point)]
    for _ in range(ITERATIONS):
        error = residual(point)
        if max(map(abs, error)) < TOLERANCE_OHM:
            return lg_nh, ls_nh, history

        # Jacobian by forward differences
        by_lg = residual(measure(lg_nh + PROBE_LG_NH, ls_nh))
        by_ls = residual(measure(lg_nh, ls_nh + PROBE_LS_NH))
        r_lg, x_lg = ((a - b) / PROBE_LG_NH for a, b in zip(by_lg, error))
        r_ls, x_ls = ((a - b) / PROBE_LS_NH for a, b in zip(by_ls, error))
        determinant = r_lg * x_ls - r_ls * x_lg
        if abs(determinant) < 1e-9:
            sys.exit(f"tune: Zin does not move with Lg and Ls at Lg {lg_nh:.4f} nH, Ls {ls_nh:.4f} nH")
        step_lg = -(x_ls * error[0] - r_ls * error[1]) / determinant
        step_ls = -(r_lg * error[1] - x_lg * error[0]) / determinant

        # bounded step, halved until the error falls
        scale = min(1.0, LIMIT_LG_NH / max(abs(step_lg), 1e-12), LIMIT_LS_NH / max(abs(step_ls), 1e-12))
        for _ in range(HALVINGS + 1):
            trial_lg = lg_nh + scale * step_lg
            trial_ls = max(LEAST_LS_NH, ls_nh + scale * step_ls)
            trial = measure(trial_lg, trial_ls)
            if size(residual(trial)) < size(error):
                break
            scale /= 2
        else:
            sys.exit(f"tune: no step from Lg {lg_nh:.4f} nH, Ls {ls_nh:.4f} nH lowers the mismatch "
                     f"({error[0]:+.2f} {error[1]:+.2f}j ohm)")
        lg_nh, ls_nh, point = trial_lg, trial_ls, trial
        history.append((lg_nh, ls_nh, point))
    sys.exit(f"tune: input match did not converge in {ITERATIONS} steps "
             f"(Zin {point[1]:.2f} {point[2]:+.2f}j ohm at Lg {lg_nh:.4f} nH, Ls {ls_nh:.4f} nH)")


# ------------------------------------------------------------------
# Frozen and tuned values
# ------------------------------------------------------------------

def figures(lg_nh, ls_nh):
    drain, real, imag, s21, s11 = simulate(SPARAM, lg_nh, ls_nh)
    nf_db = 10 * math.log10(noise_factor(simulate(NOISE, lg_nh, ls_nh)[0]))
    return dict(lg=lg_nh, ls=ls_nh, drain=drain * 1e3, real=real, imag=imag, s21=s21, s11=s11, nf=nf_db)


def main():
    for path in (EXTRACTED, BIAS):
        if not path.exists():
            sys.exit(f"tune: {path.relative_to(ROOT)} is missing (make netlist, signoff extract)")
    text = ANALOG.read_text()
    lg_frozen, ls_frozen = lumped(text, "xlg"), lumped(text, "xls")

    lg_nh, ls_nh, history = match_input(lambda lg, ls: simulate(SPARAM, lg, ls), lg_frozen, ls_frozen)
    for step, (lg, ls, point) in enumerate(history):
        print(f"step {step:2d}  Lg {lg:.4f} nH  Ls {ls:.4f} nH  Zin {point[1]:6.2f} {point[2]:+6.2f}j ohm")
    print()

    # Lg and Ls stay frozen in the analog level; the optimum is printed only.
    rows = [("frozen", figures(lg_frozen, ls_frozen)), ("tuned", figures(lg_nh, ls_nh))]
    print(f"Input match at 2.44 GHz, tt, 1.8 V, 27 C, core extracted ({EXTRACTED.relative_to(ROOT)})")
    print(f"{'':8s} {'Lg':>7s} {'Ls':>7s} {'ID':>7s} {'Zin':>16s} {'S21':>7s} {'S11':>7s} {'NF':>7s}")
    print(f"{'':8s} {'(nH)':>7s} {'(nH)':>7s} {'(mA)':>7s} {'(ohm)':>16s} {'(dB)':>7s} {'(dB)':>7s} {'(dB)':>7s}")
    for label, row in rows:
        impedance = f"{row['real']:.2f} {row['imag']:+.2f}j"
        print(f"{label:8s} {row['lg']:7.3f} {row['ls']:7.3f} {row['drain']:7.3f} {impedance:>16s} "
              f"{row['s21']:7.2f} {row['s11']:7.1f} {row['nf']:7.3f}")


if __name__ == "__main__":
    main()
