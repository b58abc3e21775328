"""What every bench's post script shares: where the run left its files, and how figures print.

A figure prints as 'name = number' (the form the sign-off reads). A measurement that cannot be
made ends the script with a message and exit status 1, so the run fails instead of printing a
figure that was never measured.
"""

import os
import sys

from measure.wave import MeasureError


def run_dir():
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        sys.exit("SIGNOFF_DIR is not set: a post script runs after a bench, in its run folder")
    return d


def param(name, default=None):
    """A corner parameter from the environment (SIGNOFF_VDDH, SIGNOFF_SEL, ...), as a float."""
    v = os.environ.get("SIGNOFF_" + name.upper())
    if v is None or v == "":
        if default is None:
            sys.exit(f"SIGNOFF_{name.upper()} is not set")
        return default
    return float(v)


def emit(name, value):
    print(f"{name} = {value:.6g}")


def main(fn):
    """Run fn(); a MeasureError ends the script with status 1 and its message."""
    try:
        fn()
    except MeasureError as e:
        print(f"measurement failed: {e}", file=sys.stderr)
        print(f"measurement failed: {e}")
        sys.exit(1)
