#!/usr/bin/env python3
# =============================================================================
# model_replay.py  model against the transistor modulator, open loop
# =============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from hokanmash import blocks, spice  # noqa: E402
from hokanmash.fit import replay_stage1, replay_stage2, rms_error_pct_fs  # noqa: E402
from hokanmash.measure import (CLOCK_PERIOD, P1_END_NS, bits, cycle_time,  # noqa: E402
                               integrator_common_modes, read_capture, sample)

WARM    = 40
CYCLES  = 240
TONE_HZ = 10e6 / 256


def main():
    corner = spice.Corner()

    # Block fits at this corner
    fits = blocks.fit_blocks(corner)
    blocks.print_fits(fits)

    # Transistor record of the whole modulator
    deck = spice.compose(corner, "bench/modulator_replay.spice", "modulator_replay",
                         parents=("int1", "int2", "modulator"))
    spice.run(deck, 3600)
    capture = read_capture(deck.parent / "capture.txt")
    cycles = np.arange(1, CYCLES + 1)

    # Both outputs held, before the next p1 opens, as the fit reads them
    v1, v2 = blocks.sampled_outputs(capture, CYCLES)
    t_bit = cycle_time(cycles + 1, 49.0)
    s1 = 2.0 * bits(capture, "d1", t_bit, corner.vdd) - 1
    s2 = 2.0 * bits(capture, "d2", t_bit, corner.vdd) - 1

    # Input as the first stage samples it, on the bottom plates before p1
    # opens. Through the source and switch resistance the plates lag the
    # source by up to a nanosecond, which the model has no part for.
    t_sample = cycle_time(cycles, P1_END_NS)
    x = sample(capture, "cb1p", t_sample) - sample(capture, "cb1n", t_sample)
    t_source = (cycles - 1) * CLOCK_PERIOD + P1_END_NS * 1e-9
    x_source = (corner.vref / 2) * np.sin(2 * np.pi * TONE_HZ * t_source)
    print(f"input_sample_mv = {1e3 * np.max(np.abs(x - x_source)):.3f}")

    # Common mode at the end of the warm-up
    cm1, cm2 = (float(cm[0]) for cm in integrator_common_modes(capture, [WARM], corner.vcm))
    print(f"cm1_mv = {cm1 * 1e3:.3f}")
    print(f"cm2_mv = {cm2 * 1e3:.3f}")
    print(f"cm_max_mv = {max(abs(cm1), abs(cm2)) * 1e3:.3f}")

    # Open-loop replay of cycles WARM + 1 to CYCLES from cycle WARM
    window = slice(WARM - 1, CYCLES)
    model1 = replay_stage1(fits["stage1"].stage, v1[WARM - 1], x[window], s1[window],
                           corner.vref)
    model2 = replay_stage2(fits["stage2"].stage, v2[WARM - 1], v1[window],
                           s1[window], s2[window], corner.vref)
    print(f"v1_peak_v = {np.max(np.abs(v1[window])):.4f}")
    print(f"err_pct_fs = {rms_error_pct_fs(model1[1:], v1[WARM:CYCLES], corner.vref):.4f}")
    print(f"v2_err_pct_fs = {rms_error_pct_fs(model2[1:], v2[WARM:CYCLES], corner.vref):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"model_replay: {error}", file=sys.stderr)
        sys.exit(1)
