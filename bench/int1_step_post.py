#!/usr/bin/env python3
# =============================================================================
# int1_step_post.py  first-integrator settling of both held steps
# =============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from hokanmash.measure import held_step_settling, read_capture  # noqa: E402

FRACTION       = 1e-3
FINAL_AFTER    = 380e-9
STEP_TOLERANCE = 0.1


def figures(capture, vdd, vfs):
    """Figures of the down step and the up step, and the slower of the two."""
    steps = held_step_settling(capture, "v1p", "v1n", vdd, FRACTION, FINAL_AFTER)
    if len(steps) != 2:
        raise ValueError(f"{len(steps)} held p2 phases, the deck holds two")
    (down, down_s), (up, up_s) = steps
    for name, step, sign in (("down", down, -1), ("up", up, 1)):
        if abs(sign * step - vfs) > STEP_TOLERANCE * vfs:
            raise ValueError(f"the {name} step is {step:.4f} V, not {sign * vfs:.2f} V")
    return {
        "step_down_v":     down,
        "step_up_v":       up,
        "settle_down_ns":  down_s * 1e9,
        "settle_up_ns":    up_s * 1e9,
        "settle_ns":       max(down_s, up_s) * 1e9,
    }


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vfs = float(os.environ["SIGNOFF_VREFP"]) - float(os.environ["SIGNOFF_VREFN"])
    try:
        result = figures(read_capture(os.path.join(run_dir, "capture.txt")), vdd, vfs)
    except ValueError as error:
        print(f"int1_step_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
