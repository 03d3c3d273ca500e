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
from scripts.pcno import HEADER, NOISE, SPARAM, match_input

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


def main():
    for path in (EXTRACTED, BIAS):
        if not path.exists():
            sys.exit(f"tune: {path.relative_to(ROOT)} is missing (make extract netlist)")
    text = ANALOG.read_text()
    lg_start, ls_start = lumped(text, "xlg"), lumped(text, "xls")

    lg_nh, ls_nh, drain = match_input(lambda lg, ls: simulate(SPARAM, lg, ls),
                                      lg_start, ls_start, "the extracted core")
    drain, real, imag, s21, s11 = simulate(SPARAM, lg_nh, ls_nh)
    nf_db = 10 * math.log10(noise_factor(simulate(NOISE, lg_nh, ls_nh)[0]))

    print(f"start      Lg {lg_start:.3f} nH  Ls {ls_start:.3f} nH")
    print(f"tuned      Lg {lg_nh:.3f} nH  Ls {ls_nh:.3f} nH")
    print(f"at tuning  ID {drain * 1e3:.3f} mA  Zin {real:.2f} {imag:+.2f}j ohm  "
          f"S21 {s21:.2f} dB  S11 {s11:.1f} dB  NF {nf_db:.3f} dB")


if __name__ == "__main__":
    main()
