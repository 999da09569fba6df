#!/usr/bin/env python3
# =============================================================================
# powerup_post.py  common mode and cancelled output after power-up
# =============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from hokanmash.measure import (FULL_SCALE_COUNTS, bits, cycle_time,  # noqa: E402
                               dc_error_pct_fs, integrator_common_modes,
                               largest_magnitude, read_capture, sinc2_average)
from hokanmash.rtl_run import run_cancel_rtl  # noqa: E402

# Window from well after start-up to the last cycle of the deck
FIRST, LAST = 60, 139
X_FS = 0.3
TRIM_CODE = 0


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.9"))
    capture = read_capture(os.path.join(run_dir, "capture.txt"))
    window = np.arange(FIRST, LAST + 1)

    # Common mode at the end of p2, worst cycle and window mean
    # The settled level is held by the mean. The worst cycle also carries a
    # steady ripple that grows with the differential swing.
    cm1_series, cm2_series = integrator_common_modes(capture, window, vcm)
    cm1 = largest_magnitude(cm1_series)
    cm2 = largest_magnitude(cm2_series)
    cm_mean = largest_magnitude([np.mean(cm1_series), np.mean(cm2_series)])
    print(f"cm1_mv = {cm1 * 1e3:.3f}")
    print(f"cm2_mv = {cm2 * 1e3:.3f}")
    print(f"cm_max_mv = {max(abs(cm1), abs(cm2)) * 1e3:.3f}")
    print(f"cm_mean_mv = {abs(cm_mean) * 1e3:.3f}")

    # Decisions of each cycle's strobe, read before the next p2 registers them
    t_bit = cycle_time(window + 1, 49.0)
    d1 = bits(capture, "d1", t_bit, vdd)
    d2 = bits(capture, "d2", t_bit, vdd)

    # Cancellation in the product logic
    # Only the window is replayed, so y[0] is cycle FIRST, whose history the
    # logic lacks. The sinc2 weights give that cycle zero.
    y = run_cancel_rtl(list(d1), list(d2), TRIM_CODE, run_dir)
    y_average = sinc2_average(y, first=1, last=len(window), length=len(window) // 2)
    print(f"y_average_fs = {y_average / FULL_SCALE_COUNTS:.6f}")
    print(f"dc_error_pct_fs = {dc_error_pct_fs(y_average, X_FS):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
