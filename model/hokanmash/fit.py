# ============================================================================
# fit.py  integrator parameters from sampled block runs
# ============================================================================

import math
from dataclasses import dataclass

import numpy as np

from .modulator import VREF, Stage1, Stage2

MIN_STEPS = 40

# Fit budget, from the replay's 1% of full scale
OFFSET_BUDGET = 50e-6
GAIN_BUDGET   = 0.01
POLE_BUDGET   = 1e-4


@dataclass(frozen=True)
class Fit:
    stage:     object
    residual:  float
    deviation: dict
    read:      float = 0.0


def _arrays(length_of, **named):
    arrays = {}
    for name, values in named.items():
        array = np.asarray(values, dtype=float)
        if array.ndim != 1:
            raise ValueError(f"{name} must be a one-dimensional sequence")
        if not np.isfinite(array).all():
            raise ValueError(f"{name} holds non-finite values")
        arrays[name] = array
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) != 1:
        raise ValueError(f"records differ in length: {lengths}")
    if lengths[length_of] - 1 < MIN_STEPS:
        raise ValueError(f"{lengths[length_of]} samples, at least {MIN_STEPS + 1} are needed")
    return arrays


def _signs(name, values):
    values = np.asarray(values, dtype=float)
    if not np.isin(values, (-1.0, 1.0)).all():
        raise ValueError(f"{name} must hold only -1 and +1")
    return values


def _least_squares(columns, target):
    """Coefficients, rms residual and standard deviation of each coefficient."""
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < matrix.shape[1]:
        raise ValueError("the record does not tell the parameters apart")
    coefficients, _, _, _ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = target - matrix @ coefficients
    degrees = len(target) - matrix.shape[1]
    variance = float(residual @ residual) / degrees
    covariance = variance * np.linalg.inv(matrix.T @ matrix)
    return coefficients, math.sqrt(float(np.mean(residual ** 2))), np.sqrt(np.diag(covariance))


def fit_stage1(v1, x, s1, vref=VREF):
    """v1[n] = p v1[n-1] + g (x[n] + o) - g_dac vref s1[n-1] + r x[n+1], over n = 1 ...

    v1 is the output held at the end of each cycle, x the input that the
    cycle samples, and s1 the decision that the next cycle's DAC applies.
    The DAC's switches inject charge by the decision, so its gain is fitted
    apart from the input's.

    v1 is read in the next p1, while the bottom plates take the next input.
    Their wiring to the floating summing nodes moves the output by a small
    part r of it, which p2 takes back and no comparator sees. r is fitted
    as a term of the reading (Fit.read) and left out of the stage. The
    previous reading carries r x[n] too, so the gain that the regression
    gives is g - p r.
    """
    records = _arrays("v1", v1=v1, x=x, s1=s1)
    v1, x = records["v1"], records["x"]
    s1 = _signs("s1", records["s1"])

    dac = -vref * s1[:-2]
    (pole, gain, gain_dac, constant, read), residual, deviation = _least_squares(
        [v1[:-2], x[1:-1], dac, np.ones(len(dac)), x[2:]], v1[1:-1])
    gain += pole * read
    if gain <= 0 or gain_dac <= 0:
        raise ValueError(f"fitted gains {gain:g} and {gain_dac:g} are not both positive")
    stage = Stage1(gain=gain, pole=pole, offset=constant / gain, gain_dac=gain_dac)
    return Fit(stage, residual, {"pole": deviation[0], "gain": deviation[1] / gain,
                                 "gain_dac": deviation[2] / gain_dac,
                                 "offset": deviation[3] / gain}, read)


def fit_stage2(v2, v1, s1, s2, vref=VREF):
    """v2[n] = p v2[n-1] + a (v1[n-1] + o) - b vref (s1[n-1] + s2[n-1]) + r v1[n]

    v1 is the first output as the second stage samples it in cycle n. As in
    the first stage, r v1[n] is the part of the next sample that the bottom
    plates couple onto the output by the time it is read (Fit.read), and
    the regression gives a - p r.
    """
    records = _arrays("v2", v2=v2, v1=v1, s1=s1, s2=s2)
    v2, v1 = records["v2"], records["v1"]
    s1 = _signs("s1", records["s1"])
    s2 = _signs("s2", records["s2"])

    dac = -vref * (s1[:-1] + s2[:-1])
    (pole, gain_v1, gain_dac, constant, read), residual, deviation = _least_squares(
        [v2[:-1], v1[:-1], dac, np.ones(len(dac)), v1[1:]], v2[1:])
    gain_v1 += pole * read
    if gain_v1 <= 0 or gain_dac <= 0:
        raise ValueError(f"fitted gains {gain_v1:g} and {gain_dac:g} are not both positive")
    stage = Stage2(gain_v1=gain_v1, gain_dac=gain_dac, pole=pole,
                   offset=constant / gain_v1)
    return Fit(stage, residual, {"pole": deviation[0], "gain": deviation[1] / gain_v1,
                                 "gain_dac": deviation[2] / gain_dac,
                                 "offset": deviation[3] / gain_v1}, read)


# ----------------------------------------------------------------------------
# Open-loop replay
# ----------------------------------------------------------------------------

def replay_stage1(stage, v1_start, x, s1, vref=VREF):
    """v1 from its start value, the input and the decisions, open loop.

    Element 0 is v1_start, and element n follows from element n-1, x[n]
    and s1[n-1].
    """
    x = np.asarray(x, dtype=float)
    s1 = _signs("s1", s1)
    if len(x) != len(s1):
        raise ValueError("x and s1 differ in length")
    v1 = np.empty(len(x))
    v1[0] = v1_start
    for n in range(1, len(x)):
        v1[n] = (stage.pole * v1[n - 1] + stage.gain * (x[n] + stage.offset)
                 - stage.gain_dac * vref * s1[n - 1])
    return v1


def replay_stage2(stage, v2_start, v1, s1, s2, vref=VREF):
    """v2 from its start value, the sampled v1 and both decisions, open loop."""
    v1 = np.asarray(v1, dtype=float)
    s1 = _signs("s1", s1)
    s2 = _signs("s2", s2)
    if not len(v1) == len(s1) == len(s2):
        raise ValueError("v1, s1 and s2 differ in length")
    v2 = np.empty(len(v1))
    v2[0] = v2_start
    for n in range(1, len(v1)):
        v2[n] = (stage.pole * v2[n - 1]
                 + stage.gain_v1 * (v1[n - 1] + stage.offset)
                 - stage.gain_dac * vref * (s1[n - 1] + s2[n - 1]))
    return v2


def rms_error_pct_fs(model, measured, vref=VREF):
    """Rms of model less measured, in % of full scale."""
    model = np.asarray(model, dtype=float)
    measured = np.asarray(measured, dtype=float)
    if model.shape != measured.shape or model.ndim != 1 or model.size == 0:
        raise ValueError("model and measured must be non-empty sequences of equal length")
    if not (np.isfinite(model).all() and np.isfinite(measured).all()):
        raise ValueError("model or measured holds non-finite values")
    return 100.0 * math.sqrt(float(np.mean((model - measured) ** 2))) / vref


# ----------------------------------------------------------------------------
# Leak at held levels
# ----------------------------------------------------------------------------

def leak_between_levels(v1, summing, output, upper, lower, cap_ratio):
    """Leak 1 - p of an integrator held at +V (upper) and -V (lower).

    v1 is the held output of each cycle, summing and output the summing
    node and output at the end of each integrating phase. Within a held
    segment v1 moves by -(1 - p) v + c a cycle, so the pair of segments
    gives 1 - p with the offset c taken out. The same pair gives the OTA's
    gain A from the summing node, and with it the leak cap_ratio / A that
    the OTA alone would cause.
    """
    records = _arrays("v1", v1=v1, summing=summing, output=output)
    v1 = records["v1"]

    def held(part):
        indices = np.arange(len(v1))[part]
        if len(indices) < 3 or indices[0] < 1:
            raise ValueError(f"segment {part} holds too few cycles")
        return indices

    top, bottom = held(upper), held(lower)
    step = {name: float(np.mean(v1[part] - v1[part - 1])) for name, part in
            (("top", top), ("bottom", bottom))}
    level = {name: float(np.mean(v1[part - 1])) for name, part in
             (("top", top), ("bottom", bottom))}
    swing = level["top"] - level["bottom"]
    if swing <= 0:
        raise ValueError(f"the upper segment sits at {level['top']:.4f} V, "
                         f"not above the lower at {level['bottom']:.4f} V")
    output_swing = float(np.mean(records["output"][top]) - np.mean(records["output"][bottom]))
    summing_swing = float(np.mean(records["summing"][top])
                          - np.mean(records["summing"][bottom]))
    return {"level": swing / 2,
            "leak": (step["bottom"] - step["top"]) / swing,
            "leak_gain": -cap_ratio * summing_swing / output_swing}
