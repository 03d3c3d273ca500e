# ------------------------------------------------------------------
# __main__.py : command line for the bench post scripts
# ------------------------------------------------------------------

import importlib
import math
import os
import sys
from pathlib import Path

from domira_meas import MeasurementError

KINDS = {
    "sparam":      ["sparam.s2p"],
    "noise":       ["noise.dat"],
    "compression": ["compression.cfg", "compression.dat"],
    "settle":      ["settle.cfg", "settle.dat"],
    "spur":        ["spur.cfg", "spur.dat"],
    "startup":     ["startup.cfg", "startup.dat"],
}

# files read only when the others ask for them, for example the deck that holds CD
OPTIONAL = {
    "compression": ["run.sp"],
}

USAGE = ("usage: python3 -m domira_meas KIND [FILE ...], KIND one of "
         + ", ".join(f"{kind} ({' '.join(files)})" for kind, files in KINDS.items()))


def fail(kind, message, code=1):
    print(f"domira_meas {kind}: {message}", file=sys.stderr)
    return code


def main(arguments):
    if not arguments or arguments[0] not in KINDS:
        print(USAGE, file=sys.stderr)
        return 2
    kind, files = arguments[0], arguments[1:]
    defaults = KINDS[kind]
    optional = OPTIONAL.get(kind, [])

    # input files
    if not files:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            return fail(kind, "SIGNOFF_DIR is not set and no FILE is given", 2)
        files = [Path(folder) / name for name in defaults + optional]
    elif not len(defaults) <= len(files) <= len(defaults) + len(optional):
        return fail(kind, f"expected {len(defaults)} files ({' '.join(defaults)}), "
                          f"got {len(files)}", 2)

    # scikit-rf is slow to import, so each kind loads only its own module
    try:
        results = importlib.import_module(f"domira_meas.{kind}").measure(*files)
    except MeasurementError as error:
        return fail(kind, str(error).replace("\n", " "))
    except Exception as error:
        return fail(kind, f"internal error {type(error).__name__}: {error}".replace("\n", " "), 3)

    for name, value in results:
        if not math.isfinite(value):
            return fail(kind, f"{name} is not finite")
    for name, value in results:
        print(f"{name} = {float(value):.6g}")
    return 0


sys.exit(main(sys.argv[1:]))
