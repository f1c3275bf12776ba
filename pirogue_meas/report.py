# ============================================================================
# report.py  printing figures for sign-off
# ============================================================================

import sys

import numpy as np

from . import MeasurementError


def run(compute):
    """Print each figure as 'name = number'; a measurement error exits 1."""
    try:
        results = compute()
    except MeasurementError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        for each in np.atleast_1d(value):
            print(f"{name} = {each:.6g}")
    return 0
