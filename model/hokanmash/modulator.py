# ============================================================================
# modulator.py  behavioural model of the 1-1 cascade
# ============================================================================

from dataclasses import dataclass

import numpy as np

VREF = 0.8


@dataclass(frozen=True)
class Stage1:
    """v1[n] = pole v1[n-1] + gain (x[n] + offset) - gain_dac vref s1[n-1] + e1[n]"""
    gain:     float = 0.5
    pole:     float = 1.0
    offset:   float = 0.0
    noise:    float = 0.0
    gain_dac: float = 0.5


@dataclass(frozen=True)
class Stage2:
    """v2[n] = pole v2[n-1] + gain_v1 (v1[n-1] + offset)
               - gain_dac vref (s1[n-1] + s2[n-1]) + e2[n]"""
    gain_v1:  float = 0.5
    gain_dac: float = 0.25
    pole:     float = 1.0
    offset:   float = 0.0
    noise:    float = 0.0


def run(x, stage1=Stage1(), stage2=Stage2(), vref=VREF, seed=None):
    """Both loops over the input x (differential volts, one sample a cycle).

    v1[n] and v2[n] are the integrator outputs at the end of cycle n, and
    s[n] = sign(v[n]) is the decision that the next cycle's DAC applies.
    History before the first cycle is v = 0 and s = -1. The noise terms are
    white Gaussian samples of the stages' rms state noise, drawn from the
    seed. Returns v1, v2 and the bits d1, d2 (d = (s + 1) / 2).
    """
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or not np.isfinite(x).all():
        raise ValueError("x must be a finite one-dimensional sequence")
    cycles = len(x)

    generator = np.random.default_rng(seed)
    noise1 = stage1.noise * generator.standard_normal(cycles)
    noise2 = stage2.noise * generator.standard_normal(cycles)

    # Input terms that do not depend on the loop
    drive1 = (stage1.gain * (x + stage1.offset) + noise1).tolist()
    noise2 = noise2.tolist()

    p1, r1 = stage1.pole, stage1.gain_dac * vref
    a2, p2, r2 = stage2.gain_v1, stage2.pole, stage2.gain_dac * vref
    c2 = stage2.gain_v1 * stage2.offset

    v1_out = [0.0] * cycles
    v2_out = [0.0] * cycles
    s1_out = [0] * cycles
    s2_out = [0] * cycles
    v1, v2, s1, s2 = 0.0, 0.0, -1, -1
    for n in range(cycles):
        v1_next = p1 * v1 + drive1[n] - r1 * s1
        v2_next = p2 * v2 + a2 * v1 + c2 - r2 * (s1 + s2) + noise2[n]
        v1, v2 = v1_next, v2_next
        s1 = 1 if v1 >= 0.0 else -1
        s2 = 1 if v2 >= 0.0 else -1
        v1_out[n], v2_out[n], s1_out[n], s2_out[n] = v1, v2, s1, s2

    s1_out = np.array(s1_out, dtype=np.int64)
    s2_out = np.array(s2_out, dtype=np.int64)
    return {
        "v1": np.array(v1_out),
        "v2": np.array(v2_out),
        "d1": (s1_out + 1) // 2,
        "d2": (s2_out + 1) // 2,
    }


def sine(cycles, bin_index, amplitude, phase=0.0):
    """Sine of bin_index periods over the record, coherent when that is whole."""
    n = np.arange(cycles)
    return amplitude * np.sin(2 * np.pi * bin_index * n / cycles + phase)
