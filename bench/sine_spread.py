#!/usr/bin/env python3
# =============================================================================
# sine_spread.py  SNDR spread of short sine records, ideal cascade
# =============================================================================

import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from hokanmash.cancel import POLE_SCALE, cancel  # noqa: E402
from hokanmash.modulator import Stage1, Stage2, run  # noqa: E402
from hokanmash.spectrum import analyse  # noqa: E402

# The record of modulator_sine.spice, sampled as p1 falls
WARM      = 40
CYCLES    = 4096
BINS      = 3
PERIOD    = 100e-9
SAMPLE_AT = 46e-9
AMPLITUDE = 0.4

# Small departures from the ideal cascade, each drawn anew
OFFSET1_SIGMA = 0.2e-3
OFFSET2_SIGMA = 2e-3
LEAK_MAX      = 2e-4
DRAWS         = 40
SEED          = 1


def sine_input():
    n = np.arange(WARM + CYCLES)
    return AMPLITUDE * np.sin(2 * np.pi * BINS / (CYCLES * PERIOD) * (n * PERIOD + SAMPLE_AT))


def record_sndr(x, stage1=Stage1(), stage2=Stage2()):
    """SNDR at code 0 of the record after the warm-up cycles."""
    result = run(x, stage1, stage2)
    y = cancel(result["d1"][WARM:], result["d2"][WARM:], 0) / POLE_SCALE
    return analyse(y, dc=1)["sndr_db"]


def spread(draws=DRAWS, seed=SEED, offset1=OFFSET1_SIGMA, offset2=OFFSET2_SIGMA, leak=LEAK_MAX):
    """SNDR of the record for each draw of offsets and first-stage leak."""
    if draws < 2:
        raise ValueError("a spread needs at least two draws")
    x = sine_input()
    generator = np.random.default_rng(seed)
    values = []
    for _ in range(draws):
        stage1 = Stage1(offset=generator.normal(0, offset1), pole=1 - generator.uniform(0, leak))
        stage2 = Stage2(offset=generator.normal(0, offset2))
        values.append(record_sndr(x, stage1, stage2))
    return np.array(values)


def main():
    values = spread()
    print(f"draws = {len(values)}")
    print(f"sndr_mean_db = {values.mean():.2f}")
    print(f"sndr_sd_db = {values.std():.2f}")
    print(f"sndr_min_db = {values.min():.2f}")
    print(f"sndr_max_db = {values.max():.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
