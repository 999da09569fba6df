#!/usr/bin/env python3
# =============================================================================
# modulator_sine_post.py  integrator peaks under a -6 dBFS sine
# =============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from hokanmash.cancel import POLE_SCALE, cancel  # noqa: E402
from hokanmash.measure import (CLOCK_PERIOD, bits, cycle_time,  # noqa: E402
                               largest_magnitude, read_capture,
                               report_common_modes, sample, sign_misses)
from hokanmash.rtl_run import run_cancel_rtl  # noqa: E402
from hokanmash.spectrum import analyse, harmonic_dbc  # noqa: E402
from hokanmash.trim import write_capture  # noqa: E402

WARM = 40
CM_LIMIT = 5e-3
OFFSET_MARGIN = 30e-3


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"])
    vcm = float(os.environ.get("SIGNOFF_VCM", "0.9"))
    capture = read_capture(os.path.join(run_dir, "capture.txt"))

    # Record length from the end of the run
    # The deck stops 50 ns into the cycle after the record, so the last
    # decision can still be read. A run that stops elsewhere is refused.
    t_stop = capture["time"][-1]
    total = int(np.floor(t_stop / CLOCK_PERIOD + 1e-6))
    if abs(t_stop - total * CLOCK_PERIOD - 50e-9) > 1e-9 or total <= WARM:
        print(f"capture ends at {t_stop:g} s, not 50 ns after a cycle "
              f"beyond the {WARM} warm-up cycles", file=sys.stderr)
        return 1
    cycles = np.arange(WARM + 1, total + 1)
    print(f"record_cycles = {len(cycles)}")

    # Integrator outputs at the end of p2, before the strobe
    t_end = cycle_time(cycles, 97.0)
    v1 = sample(capture, "v1p", t_end) - sample(capture, "v1n", t_end)
    v2 = sample(capture, "v2p", t_end) - sample(capture, "v2n", t_end)
    print(f"v1_peak_v = {abs(largest_magnitude(v1)):.4f}")
    print(f"v2_peak_v = {abs(largest_magnitude(v2)):.4f}")

    # Decisions of each cycle's strobe, read before the next p2 registers them
    t_bit = cycle_time(cycles + 1, 49.0)
    d1 = bits(capture, "d1", t_bit, vdd)
    d2 = bits(capture, "d2", t_bit, vdd)
    print(f"d1_sign_misses = {sign_misses(v1, d1, OFFSET_MARGIN)}")
    print(f"d2_sign_misses = {sign_misses(v2, d2, OFFSET_MARGIN)}")

    # Spectrum of the cancelled output, through the product logic at code 0
    # The band of a 4096-cycle record holds 32 bins, so one bin of DC is
    # left out.
    write_capture(os.path.join(run_dir, "bits.txt"), d1, d2)
    y = run_cancel_rtl(list(d1), list(d2), 0, run_dir)
    if not np.array_equal(y, cancel(d1, d2, 0)):
        print("RTL and reference cancellation differ", file=sys.stderr)
        return 1
    if len(cycles) % 128 == 0:
        sndr = {}
        for code in range(16):
            result = analyse(cancel(d1, d2, code) / POLE_SCALE, dc=1)
            sndr[code] = result["sndr_db"]
            print(f"sndr_code_{code}_db = {sndr[code]:.2f}")
            if code == 0:
                print(f"tone_bin = {result['tone_bin']:.3f}")
                for order in (2, 3):
                    level, bound = harmonic_dbc(result, order)
                    print(f"hd{order}_dbc = {level:.2f}")
                    print(f"hd{order}_below_noise = {int(bound)}")
        print(f"best_code = {max(sndr, key=lambda code: (round(sndr[code], 2), -code))}")

    # Common mode at the start of the record
    return 0 if report_common_modes(capture, WARM, vcm, CM_LIMIT) else 1


if __name__ == "__main__":
    sys.exit(main())
