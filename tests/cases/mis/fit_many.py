"""Fits of many hand curves on a pool, run under the command's stop handling"""

import sys

import numpy as np

from urma import mis, mis_fit
from urma.cli import run_command
from urma.mis import Case, Point, completing_pin, skew_axis
from urma.stacks import Pair

PS = 1e-12
PAIR = Pair("sg13g2_a21oi_1", "A1", "A2", "nmos", None, "A1", "A2", "XN1", "XN2")
CASE = Case("sg13g2_a21oi_1", PAIR, (("B1", False),), True, "fall", "series")


def curves(count):
    span = 300 * PS
    skews = skew_axis(span, 33)
    found = []
    for number in range(count):
        curve = mis.Curve(CASE, 0.0186, 0.001, span, list(skews),
                          {(quantity, pin): 40 * PS for quantity in (*mis.QUANTITIES, mis.SLOWEST)
                           for pin in ("A1", "A2")})
        width = (40 + number) * PS
        curve.samples = [Point(skew, skew, completing_pin(CASE, skew), (40 + 20 * np.exp(-(skew / width) ** 2)) * PS,
                               30 * PS) for skew in skews]
        found.append(curve)
    return found


def fit():
    mis_fit.fit_curves(curves(int(sys.argv[1])), 2, lambda text: print(text, flush=True))
    return 0


sys.exit(run_command("fit_many", fit))
