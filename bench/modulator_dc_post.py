#!/usr/bin/env python3
# =============================================================================
# modulator_dc_post.py  cancelled DC error of the transistor modulator
# =============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from hokanmash.measure import (P1_END_NS, bits, cycle_time,  # noqa: E402
                               dc_error_pct_fs, read_capture, report_common_modes,
                               sample, sign_misses, sinc2_average, stage2_step_error)
from hokanmash.rtl_run import run_cancel_rtl  # noqa: E402

CYCLES = 200
FIRST, LAST = 41, 200
X_FS = 0.3
TRIM_CODE = 0
CM_LIMIT = 5e-3
OFFSET_MARGIN = 30e-3


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.9"))
    capture = read_capture(os.path.join(run_dir, "capture.txt"))
    cycles = np.arange(1, CYCLES + 1)

    # Integrator outputs at the end of p2, before the strobe
    t_end = cycle_time(cycles, 97.0)
    v1 = sample(capture, "v1p", t_end) - sample(capture, "v1n", t_end)
    v2 = sample(capture, "v2p", t_end) - sample(capture, "v2n", t_end)

    # First output as the second stage samples it, before the next p1 opens
    t_hold = cycle_time(cycles + 1, P1_END_NS)
    v1_held = sample(capture, "v1p", t_hold) - sample(capture, "v1n", t_hold)

    # Decisions of each cycle's strobe, read before the next p2 registers them
    t_bit = cycle_time(cycles + 1, 49.0)
    d1 = bits(capture, "d1", t_bit, vdd)
    d2 = bits(capture, "d2", t_bit, vdd)

    # Common mode at the start of the window
    settled = report_common_modes(capture, FIRST - 1, vcm, CM_LIMIT)

    # Cancellation in the product logic
    y = run_cancel_rtl(list(d1), list(d2), TRIM_CODE, run_dir)
    y_average = sinc2_average(np.asarray(y, dtype=float), first=FIRST, last=LAST)
    print(f"y_average_fs = {y_average / 4096:.6f}")
    print(f"dc_error_pct_fs = {dc_error_pct_fs(y_average, X_FS):.4f}")

    # Both stages working: decisions agree with their integrators
    window = slice(FIRST - 1, LAST)
    print(f"d1_sign_misses = {sign_misses(v1[window], d1[window], OFFSET_MARGIN)}")
    print(f"d2_sign_misses = {sign_misses(v2[window], d2[window], OFFSET_MARGIN)}")
    step_error = stage2_step_error(v1_held[window], v2[window], d1[window], d2[window])
    print(f"stage2_err_pct_fs = {step_error:.4f}")

    return 0 if settled else 1


if __name__ == "__main__":
    sys.exit(main())
