# ============================================================================
# logic_vectors.py  seeded vectors for the mash_cancel testbench
# ============================================================================
"""Vector file for rtl/tb/mash_cancel_tb.sv, written from cancel().

The first line holds the number of cycles, and each further line one cycle
as rst_n k d1 d2 y, with y the expected register value after that edge.
"""

import sys

import numpy as np

from .cancel import cancel

SEED        = 8191
RESET_LEAD  = 3
RANDOM_RUN  = 200
PATTERN_RUN = 120


def ideal_cascade(x, cycles):
    """Bitstreams of an ideal 1-1 cascade at a DC input x (in full scale)."""
    v1 = v2 = 0.0
    d1 = np.zeros(cycles, dtype=np.int64)
    d2 = np.zeros(cycles, dtype=np.int64)
    for n in range(cycles):
        d1[n] = v1 > 0
        d2[n] = v2 > 0
        s1 = 2 * d1[n] - 1
        s2 = 2 * d2[n] - 1
        v1, v2 = v1 + 0.5 * (x - s1), v2 + 0.5 * v1 - 0.25 * (s1 + s2)
    return d1, d2


def segments(rng):
    """(k, d1, d2, rst_n) streams, each to be preceded by reset."""
    ones  = np.ones(PATTERN_RUN, dtype=np.int64)
    zeros = np.zeros(PATTERN_RUN, dtype=np.int64)
    alternate = np.arange(PATTERN_RUN) % 2
    long_runs = np.repeat([1, 0, 1, 0], [50, 50, 7, 13])
    shifted = np.roll(long_runs, 25)

    streams = []

    # Random bits at every code
    for k in range(16):
        d1, d2 = rng.integers(0, 2, size=(2, RANDOM_RUN))
        streams.append((k, d1, d2, None))

    # Structured patterns
    patterns = [
        (ones, ones),
        (zeros, zeros),
        (ones, zeros),
        (zeros, ones),
        (alternate, alternate),
        (alternate, 1 - alternate),
        (alternate, ones),
        (zeros, alternate),
        (long_runs, shifted),
    ]
    for k in (0, 1, 7, 8, 15):
        for d1, d2 in patterns:
            streams.append((k, d1, d2, None))

    # Modulator-like streams at 0.3 FS and -0.3 FS
    for k, x in ((0, 0.3), (2, 0.3), (9, -0.3), (15, 0.3)):
        d1, d2 = ideal_cascade(x, 400)
        streams.append((k, d1, d2, None))

    # Reset asserted in the middle of a stream
    for k, start, width in ((14, 97, 1), (5, 60, 4)):
        d1, d2 = rng.integers(0, 2, size=(2, 160))
        rst_n = np.ones(160, dtype=np.int64)
        rst_n[start:start + width] = 0
        streams.append((k, d1, d2, rst_n))

    return streams


def vectors(seed=SEED):
    """Rows of (rst_n, k, d1, d2, y) for the whole testbench run."""
    rng = np.random.default_rng(seed)
    rows = []
    for k, d1, d2, rst_n in segments(rng):
        lead_d1, lead_d2 = rng.integers(0, 2, size=(2, RESET_LEAD))
        d1 = np.concatenate([lead_d1, d1])
        d2 = np.concatenate([lead_d2, d2])
        if rst_n is None:
            rst_n = np.ones(len(d1) - RESET_LEAD, dtype=np.int64)
        rst_n = np.concatenate([np.zeros(RESET_LEAD, dtype=np.int64), rst_n])
        y = cancel(d1, d2, k, rst_n=rst_n)
        rows.extend(zip(rst_n, [k] * len(y), d1, d2, y))
    return rows


def write(path, rows):
    with open(path, "w") as file:
        file.write(f"{len(rows)}\n")
        for rst_n, k, d1, d2, y in rows:
            file.write(f"{rst_n} {k} {d1} {d2} {y}\n")


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: python3 -m hokanmash.logic_vectors FILE")
    write(argv[1], vectors())


if __name__ == "__main__":
    main(sys.argv)
