# ============================================================================
# cancel.py  bit-exact reference of the mash_cancel logic
# ============================================================================

import numpy as np

POLE_SCALE = 4096


def _bitstream(name, values):
    bits = np.asarray(values)
    if bits.ndim != 1:
        raise ValueError(f"{name} must be a one-dimensional sequence")
    if not np.isin(bits, (0, 1)).all():
        raise ValueError(f"{name} must hold only 0 and 1")
    return bits.astype(np.int64)


def cancel(d1, d2, k, rst_n=None):
    """y[n] = 4096 (s1[n-1] + s2[n]) - (4096 - k) s2[n-1], with s = 2d - 1

    Element n is the value of the y register after clk edge n, the edge that
    samples d1[n] and d2[n], with edge 0 the first after reset release.
    History from before release reads d = 0 (s = -1). rst_n, one value per
    edge, clears the history and holds y at 0 wherever it is 0.
    """
    d1 = _bitstream("d1", d1)
    d2 = _bitstream("d2", d2)
    if len(d1) != len(d2):
        raise ValueError(f"d1 and d2 differ in length ({len(d1)} and {len(d2)})")
    if isinstance(k, bool) or int(k) != k or not 0 <= k <= 15:
        raise ValueError(f"k must be an integer code 0 to 15, got {k!r}")
    k = int(k)
    if rst_n is None:
        rst_n = np.ones(len(d1), dtype=np.int64)
    rst_n = _bitstream("rst_n", rst_n)
    if len(rst_n) != len(d1):
        raise ValueError("rst_n must have one value per cycle")

    # Registers loaded on the previous edge
    def last(d):
        held = np.zeros_like(d)
        held[1:] = d[:-1] * rst_n[:-1]
        return held

    s1_last = 2 * last(d1) - 1
    s2_last = 2 * last(d2) - 1
    s2 = 2 * d2 - 1

    y = POLE_SCALE * (s1_last + s2) - (POLE_SCALE - k) * s2_last
    return np.where(rst_n == 1, y, 0)
