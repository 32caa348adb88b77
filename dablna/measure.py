import argparse
import os
import sys
import warnings

import numpy as np

from . import iip3, noise, selftest, sparam, wakeup
from .wrdata import MeasureError

BENCHES = {
    "sparam": sparam.measure,
    "noise": noise.measure,
    "wakeup": wakeup.measure,
    "selftest": selftest.measure,
    "iip3": iip3.measure,
}


def _format(value):
    if isinstance(value, (bool, int, np.integer)):
        return str(int(value))
    return f"{float(value):.6g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m dablna.measure",
                                     description="Figures of one ngspice run")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("folder", nargs="?",
                        default=os.environ.get("SIGNOFF_DIR") or os.getcwd(),
                        help="folder of the run (default: $SIGNOFF_DIR, else here)")
    args = parser.parse_args(argv)

    try:
        with warnings.catch_warnings(), np.errstate(all="ignore"):
            warnings.simplefilter("ignore")
            figures, notes = BENCHES[args.bench](args.folder)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasureError(f"{name} is not a number")
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    except Exception as error:
        print(f"{args.bench}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"{args.bench}: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
