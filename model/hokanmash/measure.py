# ============================================================================
# measure.py  capture reading and modulator figures
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np

FULL_SCALE_COUNTS = 4096
CLOCK_PERIOD      = 100e-9
P2_END_NS         = 97.0
P1_END_NS         = 45.5


# ----------------------------------------------------------------------------
# Captures
# ----------------------------------------------------------------------------

def read_capture(path):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such capture")
    lines = [line.split() for line in path.read_text().splitlines()]
    lines = [fields for fields in lines if fields]
    if not lines:
        raise ValueError(f"{path}: capture is empty")

    names = lines[0]
    if names[0] != "time":
        raise ValueError(f"{path}: header does not start with time: {' '.join(names)}")
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: header repeats a name")
    if len(lines) < 2:
        raise ValueError(f"{path}: capture has a header and no rows")

    rows = np.empty((len(lines) - 1, len(names)))
    for index, fields in enumerate(lines[1:]):
        line_number = index + 2
        if len(fields) != len(names):
            raise ValueError(f"{path}:{line_number}: {len(fields)} fields, "
                             f"header has {len(names)}")
        try:
            rows[index] = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{line_number}: non-numeric field") from None
        if not np.isfinite(rows[index]).all():
            raise ValueError(f"{path}:{line_number}: non-finite value")

    time = rows[:, 0]
    steps = np.diff(time)
    if (steps <= 0).any():
        line_number = int(np.argmax(steps <= 0)) + 3
        raise ValueError(f"{path}:{line_number}: time does not increase")
    return {name: rows[:, column] for column, name in enumerate(names)}


def sample(capture, name, times):
    """Column `name` at `times`, interpolated linearly."""
    if name not in capture:
        raise ValueError(f"capture has no column {name}")
    time = capture["time"]
    times = np.asarray(times, dtype=float)
    if not np.isfinite(times).all():
        raise ValueError("sample times must be finite")
    if times.size and (times.min() < time[0] or times.max() > time[-1]):
        raise ValueError(f"sample times {times.min():g} to {times.max():g} s "
                         f"leave the capture, {time[0]:g} to {time[-1]:g} s")
    return np.interp(times, time, capture[name])


def bits(capture, name, times, vdd):
    """Logic levels of column `name` at `times`, threshold vdd/2."""
    values = np.atleast_1d(sample(capture, name, times))
    undecided = (values > 0.2 * vdd) & (values < 0.8 * vdd)
    if undecided.any():
        first = int(np.argmax(undecided))
        raise ValueError(f"{name} is undecided at {undecided.sum()} samples, "
                         f"first {values[first]:.3f} V at sample {first}")
    return (values > 0.5 * vdd).astype(np.int64)


def cycle_time(cycle, offset_ns, period=CLOCK_PERIOD):
    """Time offset_ns into clock cycle `cycle`, with cycle 1 starting at t = 0."""
    cycle = np.asarray(cycle)
    if cycle.dtype.kind not in "iu" or (cycle < 1).any():
        raise ValueError("cycles are whole numbers from 1")
    return (cycle - 1) * period + offset_ns * 1e-9


def common_mode(capture, positive, negative, times, vcm):
    """(positive + negative) / 2 - vcm at `times`."""
    return (sample(capture, positive, times) + sample(capture, negative, times)) / 2 - vcm


def integrator_common_modes(capture, cycles, vcm):
    """Common mode of v1 and of v2 less vcm, at the end of p2 of each cycle."""
    times = cycle_time(cycles, P2_END_NS)
    return (common_mode(capture, "v1p", "v1n", times, vcm),
            common_mode(capture, "v2p", "v2n", times, vcm))


def report_common_modes(capture, cycle, vcm, limit):
    """Prints the common mode of v1 and v2 at one cycle, in mV.

    Returns False, with the reason on stderr, when either lies more than
    limit from vcm.
    """
    cm1, cm2 = (cm[0] for cm in integrator_common_modes(capture, [cycle], vcm))
    print(f"cm1_mv = {cm1 * 1e3:.3f}")
    print(f"cm2_mv = {cm2 * 1e3:.3f}")
    if abs(cm1) > limit or abs(cm2) > limit:
        print(f"output common mode at cycle {cycle} is more than "
              f"{limit * 1e3:.0f} mV from vcm", file=sys.stderr)
        return False
    return True


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def largest_magnitude(values):
    """The value farthest from zero, with its sign.

    Equal magnitudes of opposite sign resolve to the positive value, so the
    answer does not depend on the order of the samples.
    """
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise ValueError("values must be a non-empty sequence")
    if not np.isfinite(values).all():
        raise ValueError("values hold non-finite samples")
    magnitude = np.abs(values)
    return float(values[magnitude == magnitude.max()].max())


def sinc2_weights(length):
    """Two cascaded `length`-cycle averages, 2 length - 1 taps, newest last."""
    boxcar = np.full(length, 1.0 / length)
    return np.convolve(boxcar, boxcar)


def sinc2_average(y, first=41, last=200, length=80):
    """Sinc-squared average of y over cycles first..last (cycle 1 is y[0]).

    The triangle of weights ends at cycle `last` and gives cycle `first` a
    weight of zero, so the window holds exactly 2 length cycles.
    """
    y = np.asarray(y, dtype=float)
    if length < 1 or first < 1:
        raise ValueError("length and first must be at least 1")
    if last - first + 1 != 2 * length:
        raise ValueError(f"cycles {first} to {last} are not {2 * length} cycles")
    if len(y) < last:
        raise ValueError(f"y holds {len(y)} cycles, the window ends at {last}")
    if not np.isfinite(y).all():
        raise ValueError("y holds non-finite values")
    window = y[first:last]
    return float(np.dot(sinc2_weights(length), window))


def dc_error_pct_fs(y_average, x_fs, counts_fs=FULL_SCALE_COUNTS):
    """Error of the averaged output against the input, in % of full scale."""
    return 100.0 * abs(y_average / counts_fs - x_fs)


def sign_misses(v, d, margin):
    """Samples with abs(v) above margin whose decision d disagrees with sign(v)."""
    v = np.asarray(v, dtype=float)
    d = np.asarray(d)
    if v.shape != d.shape or v.ndim != 1:
        raise ValueError("v and d must be sequences of equal length")
    if not np.isin(d, (0, 1)).all():
        raise ValueError("d must hold only 0 and 1")
    if not np.isfinite(v).all():
        raise ValueError("v holds non-finite values")
    decided = np.abs(v) > margin
    return int(np.sum(decided & ((v > 0) != (d == 1))))


def stage2_step_error(v1, v2, d1, d2, vref=0.8, cs_cf=0.5, cd_cf=0.25):
    """Rms one-step error of the second integrator, in % of full scale (vref).

    v2[n+1] = v2[n] + cs_cf v1[n] - cd_cf vref (s1[n] + s2[n]), with s = 2d - 1
    """
    arrays = [np.asarray(values, dtype=float) for values in (v1, v2, d1, d2)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1:
        raise ValueError("v1, v2, d1 and d2 must be sequences of equal length")
    v1, v2, d1, d2 = arrays
    if len(v1) < 10:
        raise ValueError(f"{len(v1)} samples, at least 10 are needed")
    if not (np.isin(d1, (0, 1)).all() and np.isin(d2, (0, 1)).all()):
        raise ValueError("d1 and d2 must hold only 0 and 1")
    if not (np.isfinite(v1).all() and np.isfinite(v2).all()):
        raise ValueError("v1 and v2 hold non-finite values")

    s1 = 2 * d1 - 1
    s2 = 2 * d2 - 1
    predicted = v2[:-1] + cs_cf * v1[:-1] - cd_cf * vref * (s1[:-1] + s2[:-1])
    error = v2[1:] - predicted
    return 100.0 * math.sqrt(np.mean(error ** 2)) / vref


# ----------------------------------------------------------------------------
# Step settling
# ----------------------------------------------------------------------------

def edges(capture, name, level, rising=True):
    """Times at which column `name` rises (or falls) through `level`,
    interpolated."""
    if name not in capture:
        raise ValueError(f"capture has no column {name}")
    time = capture["time"]
    values = capture[name] - level
    if not rising:
        values = -values
    cross = np.nonzero((values[:-1] < 0) & (values[1:] >= 0))[0]
    share = -values[cross] / (values[cross + 1] - values[cross])
    return time[cross] + share * (time[cross + 1] - time[cross])


def held_pulses(capture, name, level, min_width):
    """Rising edges of the pulses of `name` that stay above `level` for at
    least min_width seconds, the last one possibly until the capture ends."""
    rises = edges(capture, name, level)
    falls = edges(capture, name, level, rising=False)
    end = capture["time"][-1]
    held = []
    for rise in rises:
        later = falls[falls > rise]
        fall = later[0] if later.size else end
        if fall - rise >= min_width:
            held.append(float(rise))
    return held


def settling_time(capture, positive, negative, edge, final, fraction):
    """Step of positive - negative from `edge`, and the time after `edge` at
    which it enters, for the last time, a band of `fraction` of the step
    about its value at `final`.

    The step starts from the value 1 ns before the edge. A step that is
    still outside the band in the last quarter of the window is refused,
    because its final value is not yet settled.
    """
    if not 0 < fraction < 1:
        raise ValueError("fraction must lie between 0 and 1")
    if final <= edge:
        raise ValueError("the final value must be read after the edge")
    start, end = (sample(capture, positive, [t])[0] - sample(capture, negative, [t])[0]
                  for t in (edge - 1e-9, final))
    step = end - start
    band = abs(step) * fraction
    if band == 0:
        raise ValueError("the step is zero")

    time = capture["time"]
    inside = (time > edge) & (time < final)
    times = np.concatenate(([edge], time[inside], [final]))
    values = sample(capture, positive, times) - sample(capture, negative, times)
    error = np.abs(values - end) - band
    outside = np.nonzero(error > 0)[0]
    if outside.size == 0:
        raise ValueError(f"the output never leaves the band after the edge at {edge:g} s")
    last = outside[-1]
    share = error[last] / (error[last] - error[last + 1])
    settled = times[last] + share * (times[last + 1] - times[last])
    if settled > edge + 0.75 * (final - edge):
        raise ValueError(f"the step from {edge:g} s has not settled well before {final:g} s")
    return float(step), float(settled - edge)


def held_step_settling(capture, positive, negative, vdd, fraction, final_after,
                       clock="p2", delayed="p2d", min_width=200e-9):
    """(step, settling time) of positive - negative in each held pulse of
    `clock`, timed from the later of its rising edge and that of `delayed`.

    The final value is read final_after seconds after the clock's edge.
    """
    delayed_rises = edges(capture, delayed, vdd / 2)
    steps = []
    for rise in held_pulses(capture, clock, vdd / 2, min_width):
        near = delayed_rises[np.abs(delayed_rises - rise) < 5e-9]
        if near.size != 1:
            raise ValueError(f"{delayed} has {near.size} rising edges within 5 ns "
                             f"of the {clock} edge at {rise:g} s")
        edge = max(rise, float(near[0]))
        steps.append(settling_time(capture, positive, negative, edge, rise + final_after, fraction))
    return steps
