#!/usr/bin/env python3
# =============================================================================
# int1_leak_post.py  first integrator's leak at held output levels
# =============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from hokanmash.measure import P1_END_NS, cycle_time, read_capture, sample  # noqa: E402
from hokanmash.fit import leak_between_levels  # noqa: E402

# Held cycles of each level, counted from 1, from the deck's input schedule.
# The first three cycles after a move are left out while the common mode
# settles. Element i of the records below is cycle i + 1.
LEVELS = {"0v2": ((47, 84), (287, 323)),
          "0v4": ((91, 128), (243, 280)),
          "0v6": ((135, 172), (199, 236))}
CAP_RATIO = 0.5


def main():
    capture = read_capture(os.path.join(os.environ.get("SIGNOFF_DIR", "."), "capture.txt"))
    cycles = np.arange(1, 325)

    # Output held before the next p1 opens, summing node at the end of p2
    held = cycle_time(cycles + 1, P1_END_NS)
    late = cycle_time(cycles, 95.0)
    v1 = sample(capture, "v1p", held) - sample(capture, "v1n", held)
    vs = sample(capture, "s1p", late) - sample(capture, "s1n", late)
    vo = sample(capture, "v1p", late) - sample(capture, "v1n", late)

    for name, (upper, lower) in LEVELS.items():
        result = leak_between_levels(v1, vs, vo, slice(*upper), slice(*lower), CAP_RATIO)
        print(f"level_{name}_v = {result['level']:.4f}")
        print(f"leak_{name}_ppm = {result['leak'] * 1e6:.2f}")
        print(f"leak_gain_{name}_ppm = {result['leak_gain'] * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
