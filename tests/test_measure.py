# ============================================================================
# test_measure.py  capture reading and modulator figures
# ============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from hokanmash.measure import (bits, common_mode, cycle_time, dc_error_pct_fs, edges,
                               held_pulses, held_step_settling, integrator_common_modes,
                               largest_magnitude, report_common_modes, read_capture, sample, sign_misses,
                               settling_time, sinc2_average, stage2_step_error)

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------------
# Captures
# ----------------------------------------------------------------------------

@pytest.fixture
def capture():
    return read_capture(CASES / "capture_good.txt")


def test_good_capture_columns(capture):
    assert list(capture) == ["time", "v(d1)", "v(d2)", "v(v1)"]
    assert capture["time"][-1] == pytest.approx(40e-9)
    assert list(capture["v(v1)"]) == pytest.approx([-0.2, -0.1, 0.0, 0.1, 0.4])


@pytest.mark.parametrize("name", [
    "capture_missing.txt",
    "capture_empty.txt",
    "capture_header_only.txt",
    "capture_no_time.txt",
    "capture_short_row.txt",
    "capture_garbled.txt",
    "capture_nonmonotonic.txt",
    "capture_repeated_time.txt",
])
def test_bad_capture_is_refused(name):
    with pytest.raises(ValueError):
        read_capture(CASES / name)


def test_sample_interpolates(capture):
    values = sample(capture, "v(v1)", [5e-9, 35e-9, 40e-9])
    assert list(values) == pytest.approx([-0.15, 0.25, 0.4])


@pytest.mark.parametrize("times", [[-1e-9], [41e-9], [0.0, 45e-9]])
def test_sample_outside_capture_is_refused(capture, times):
    with pytest.raises(ValueError):
        sample(capture, "v(v1)", times)


def test_sample_of_missing_column_is_refused(capture):
    with pytest.raises(ValueError):
        sample(capture, "v(d3)", [1e-8])


def test_bits_at_settled_levels(capture):
    times = [0.0, 10e-9, 20e-9, 30e-9, 40e-9]
    assert list(bits(capture, "v(d1)", times, 1.8)) == [0, 1, 1, 0, 0]
    assert list(bits(capture, "v(d2)", times, 1.8)) == [1, 1, 0, 0, 1]


def test_bits_near_the_rails_are_decided(capture):
    # 1.8 V to 0 V over 10 ns: 1.5 ns in is 1.53 V, above 0.8 vdd
    assert list(bits(capture, "v(d1)", [21.5e-9, 28.5e-9], 1.8)) == [1, 0]


def test_undecided_bit_is_refused(capture):
    with pytest.raises(ValueError):
        bits(capture, "v(d1)", [0.0, 25e-9], 1.8)


# ----------------------------------------------------------------------------
# Cycles and common mode
# ----------------------------------------------------------------------------

def test_cycle_time_from_the_first_cycle():
    assert cycle_time(1, 0.0) == 0.0
    assert list(cycle_time([1, 2, 140], 97.0)) == pytest.approx([97e-9, 197e-9, 13.997e-6])
    assert cycle_time(3, 49.0, period=200e-9) == pytest.approx(449e-9)


@pytest.mark.parametrize("cycle", [0, [1, -2], [1.5]])
def test_cycle_time_refuses_bad_cycles(cycle):
    with pytest.raises(ValueError):
        cycle_time(cycle, 97.0)


def test_common_mode_of_a_pair():
    pair = read_capture(CASES / "capture_pair.txt")
    values = common_mode(pair, "vp", "vn", [0.0, 5e-9, 10e-9, 20e-9], 0.9)
    assert list(values) == pytest.approx([0.010, 0.0, -0.010, 0.002])


def test_common_mode_of_a_missing_column_is_refused(capture):
    with pytest.raises(ValueError):
        common_mode(capture, "v(v1)", "v(v2)", [1e-8], 0.9)


def test_integrator_common_modes_at_the_end_of_p2():
    capture = read_capture(CASES / "capture_integrators.txt")
    cm1, cm2 = integrator_common_modes(capture, [1, 2], 0.9)
    assert list(cm1) == pytest.approx([0.010, -0.050])
    assert list(cm2) == pytest.approx([-0.020, -0.010])


def test_integrator_common_modes_need_both_outputs():
    pair = read_capture(CASES / "capture_pair.txt")
    with pytest.raises(ValueError):
        integrator_common_modes(pair, [1], 0.9)


def test_report_common_modes_prints_both_in_mv(capsys):
    capture = read_capture(CASES / "capture_integrators.txt")
    assert report_common_modes(capture, 1, 0.9, 0.025)
    out = capsys.readouterr()
    assert out.out.split("\n")[:2] == ["cm1_mv = 10.000", "cm2_mv = -20.000"]
    assert out.err == ""


@pytest.mark.parametrize("cycle, limit", [(1, 0.015), (2, 0.02)])
def test_report_common_modes_refuses_either_stage(capsys, cycle, limit):
    # cycle 1 fails on v2 (-20 mV) and cycle 2 on v1 (-50 mV)
    capture = read_capture(CASES / "capture_integrators.txt")
    assert not report_common_modes(capture, cycle, 0.9, limit)
    assert f"cycle {cycle} is more than" in capsys.readouterr().err


def test_report_common_modes_need_both_outputs():
    pair = read_capture(CASES / "capture_pair.txt")
    with pytest.raises(ValueError):
        report_common_modes(pair, 1, 0.9, 0.005)


def test_largest_magnitude_keeps_its_sign():
    assert largest_magnitude([0.001, -0.004, 0.003]) == -0.004
    assert largest_magnitude([2.5]) == 2.5


def test_largest_magnitude_in_both_orders():
    assert largest_magnitude([0.003, -0.005]) == -0.005
    assert largest_magnitude([-0.005, 0.003]) == -0.005
    assert largest_magnitude([0.005, -0.003]) == 0.005
    assert largest_magnitude([-0.003, 0.005]) == 0.005


def test_largest_magnitude_tie_is_positive_in_both_orders():
    assert largest_magnitude([0.002, -0.002]) == 0.002
    assert largest_magnitude([-0.002, 0.002]) == 0.002


@pytest.mark.parametrize("values", [[], [[0.1, 0.2]], [0.1, np.nan], [np.inf], ["x"]])
def test_largest_magnitude_refuses_bad_input(values):
    with pytest.raises(ValueError):
        largest_magnitude(values)


# ----------------------------------------------------------------------------
# Sinc-squared average
# ----------------------------------------------------------------------------

def impulse(cycle, cycles=200):
    y = np.zeros(cycles)
    y[cycle - 1] = 1.0
    return y


def test_sinc2_of_a_constant_is_the_constant():
    assert sinc2_average(np.full(200, -1234.0)) == pytest.approx(-1234.0)


def test_sinc2_of_a_ramp_is_its_centre():
    cycle = np.arange(1, 201)
    assert sinc2_average(2.5 * cycle - 40.0) == pytest.approx(2.5 * 121 - 40.0)


def test_sinc2_impulse_weights():
    assert sinc2_average(impulse(121)) == pytest.approx(1 / 80)
    assert sinc2_average(impulse(41)) == 0.0
    assert sinc2_average(impulse(42)) == pytest.approx(1 / 6400)
    assert sinc2_average(impulse(200)) == pytest.approx(1 / 6400)
    assert sinc2_average(impulse(40)) == 0.0
    assert sinc2_average(impulse(201, cycles=240)) == 0.0


def test_sinc2_short_triangle():
    y = [100.0, 1, 2, 3, 4, 5, 6, 7]
    expected = (1 * 1 + 2 * 2 + 3 * 3 + 4 * 4 + 3 * 5 + 2 * 6 + 1 * 7) / 16
    assert sinc2_average(y, first=1, last=8, length=4) == pytest.approx(expected)


@pytest.mark.parametrize("y, window", [
    (np.zeros(199), {}),
    (np.zeros(200), {"first": 40}),
    (np.zeros(200), {"length": 79}),
    (np.r_[np.zeros(100), np.nan, np.zeros(99)], {}),
])
def test_sinc2_refuses_bad_input(y, window):
    with pytest.raises(ValueError):
        sinc2_average(y, **window)


# ----------------------------------------------------------------------------
# DC error and sign misses
# ----------------------------------------------------------------------------

def test_dc_error_in_both_signs():
    assert dc_error_pct_fs(0.31 * 4096, 0.3) == pytest.approx(1.0)
    assert dc_error_pct_fs(-0.31 * 4096, -0.3) == pytest.approx(1.0)
    assert dc_error_pct_fs(0.29 * 4096, 0.3) == pytest.approx(1.0)
    assert dc_error_pct_fs(0.3 * 4096, -0.3) == pytest.approx(60.0)
    assert dc_error_pct_fs(0.3 * 8192, 0.3, counts_fs=8192) == pytest.approx(0.0)


def test_sign_misses_counts_only_beyond_the_margin():
    v = [0.5, -0.3, 0.01, -0.2, 0.05]
    d = [1, 1, 0, 0, 0]
    assert sign_misses(v, d, 0.05) == 1


def test_sign_misses_in_both_orders():
    assert sign_misses([0.4, -0.1], [0, 1], 0.2) == 1
    assert sign_misses([-0.1, 0.4], [1, 0], 0.2) == 1
    assert sign_misses([0.4, -0.1], [0, 1], 0.05) == 2
    assert sign_misses([-0.4, 0.1], [0, 1], 0.05) == 0
    assert sign_misses([0.1, -0.4], [1, 0], 0.05) == 0


def test_sign_misses_refuses_bad_input():
    with pytest.raises(ValueError):
        sign_misses([0.1, 0.2], [1], 0.0)
    with pytest.raises(ValueError):
        sign_misses([0.1, 0.2], [1, 2], 0.0)


# ----------------------------------------------------------------------------
# Second integrator step
# ----------------------------------------------------------------------------

def stage2_sequence(added_error=0.0, samples=200):
    rng = np.random.default_rng(2)
    v1 = rng.uniform(-0.5, 0.5, samples)
    d1, d2 = rng.integers(0, 2, size=(2, samples))
    v2 = np.zeros(samples)
    for n in range(samples - 1):
        step = 0.5 * v1[n] - 0.25 * 0.8 * ((2 * d1[n] - 1) + (2 * d2[n] - 1))
        v2[n + 1] = v2[n] + step + added_error * (-1) ** n
    return v1, v2, d1, d2


def test_stage2_exact_sequence_has_no_error():
    assert stage2_step_error(*stage2_sequence()) == pytest.approx(0.0, abs=1e-9)


def test_stage2_known_error():
    # 4 mV a step of 0.8 V full scale is 0.5%
    assert stage2_step_error(*stage2_sequence(0.004)) == pytest.approx(0.5)


def test_stage2_coefficients_matter():
    v1, v2, d1, d2 = stage2_sequence()
    assert stage2_step_error(v1, v2, d1, d2, cs_cf=1.0) > 5
    assert stage2_step_error(v1, v2, d1, d2, cd_cf=0.5) > 5
    assert stage2_step_error(v1[::-1], v2[::-1], d1[::-1], d2[::-1]) > 5


def test_stage2_refuses_bad_input():
    v1, v2, d1, d2 = stage2_sequence(samples=20)
    with pytest.raises(ValueError):
        stage2_step_error(v1, v2[:-1], d1, d2)
    with pytest.raises(ValueError):
        stage2_step_error(v1[:9], v2[:9], d1[:9], d2[:9])


# ----------------------------------------------------------------------------
# Step settling
# ----------------------------------------------------------------------------

TAU = 5e-9
SETTLE_0P1 = TAU * math.log(1e3)


def pulse(time, rise, width, vdd=1.8, edge=0.2e-9):
    """Trapezoid from 0 to vdd, rising at `rise` and falling `width` later."""
    up = np.clip((time - rise) / edge + 0.5, 0, 1)
    down = np.clip((time - rise - width) / edge + 0.5, 0, 1)
    return vdd * (up - down)


def held_capture(steps, lag=0.0, dt=0.01e-9):
    """A differential output that steps at the start of each held p2.

    steps: (p2 edge, step, time constant); p2d rises `lag` after p2.
    """
    time = np.arange(0, 2.5e-6, dt)
    v1 = np.full_like(time, 0.4)
    p2 = np.zeros_like(time)
    p2d = np.zeros_like(time)
    level = 0.4
    for rise, step, tau in steps:
        start = rise + max(lag, 0.0)
        after = time >= start
        v1[after] = level + step * (1 - np.exp(-(time[after] - start) / tau))
        level += step
        p2 += pulse(time, rise, 400e-9)
        p2d += pulse(time, rise + lag, 401.5e-9)
    # short p2 pulses that are not held
    for rise in (50e-9, 150e-9):
        p2 += pulse(time, rise, 46e-9)
        p2d += pulse(time, rise + lag, 47.5e-9)
    return {"time": time, "v1p": 0.9 + v1 / 2, "v1n": 0.9 - v1 / 2, "p2": p2, "p2d": p2d}


def test_edges_rise_and_fall_apart():
    capture = held_capture([(0.5e-6, -0.8, TAU)])
    assert edges(capture, "p2", 0.9) == pytest.approx([50e-9, 150e-9, 0.5e-6], abs=1e-12)
    assert edges(capture, "p2", 0.9, rising=False) == pytest.approx([96e-9, 196e-9, 0.9e-6],
                                                                    abs=1e-12)


def test_edges_of_a_missing_column_are_refused():
    with pytest.raises(ValueError):
        edges(held_capture([]), "p1", 0.9)


def test_held_pulses_only_the_long_ones():
    capture = held_capture([(0.5e-6, -0.8, TAU), (1.5e-6, 0.8, TAU)])
    assert held_pulses(capture, "p2", 0.9, 200e-9) == pytest.approx([0.5e-6, 1.5e-6], abs=1e-12)


def test_held_pulse_to_the_end_of_the_capture():
    capture = held_capture([(0.5e-6, -0.8, TAU), (2.2e-6, 0.8, TAU)])
    assert held_pulses(capture, "p2", 0.9, 200e-9) == pytest.approx([0.5e-6, 2.2e-6], abs=1e-12)
    assert held_pulses(capture, "p2", 0.9, 400e-9) == pytest.approx([0.5e-6], abs=1e-12)


@pytest.mark.parametrize("step", [-0.8, 0.8])
def test_settling_of_a_known_exponential(step):
    capture = held_capture([(0.5e-6, step, TAU)])
    measured, settle = settling_time(capture, "v1p", "v1n", 0.5e-6, 0.88e-6, 1e-3)
    assert measured == pytest.approx(step, abs=1e-6)
    assert settle == pytest.approx(SETTLE_0P1, abs=0.02e-9)


def test_settling_band_is_the_fraction_given():
    capture = held_capture([(0.5e-6, -0.8, TAU)])
    _, settle = settling_time(capture, "v1p", "v1n", 0.5e-6, 0.88e-6, 1e-2)
    assert settle == pytest.approx(TAU * math.log(1e2), abs=0.02e-9)


def test_settling_counts_a_late_excursion():
    capture = held_capture([(0.5e-6, -0.8, TAU)])
    late = (capture["time"] > 0.56e-6) & (capture["time"] < 0.57e-6)
    capture["v1p"] = np.where(late, capture["v1p"] + 0.001, capture["v1p"])
    _, settle = settling_time(capture, "v1p", "v1n", 0.5e-6, 0.88e-6, 1e-3)
    assert settle == pytest.approx(70e-9, abs=0.02e-9)


def test_settling_still_moving_is_refused():
    capture = held_capture([(0.5e-6, -0.8, 60e-9)])
    with pytest.raises(ValueError):
        settling_time(capture, "v1p", "v1n", 0.5e-6, 0.88e-6, 1e-3)


@pytest.mark.parametrize("fraction, final", [(0, 0.88e-6), (1, 0.88e-6), (1e-3, 0.5e-6)])
def test_settling_refuses_bad_arguments(fraction, final):
    capture = held_capture([(0.5e-6, -0.8, TAU)])
    with pytest.raises(ValueError):
        settling_time(capture, "v1p", "v1n", 0.5e-6, final, fraction)


def test_settling_of_no_step_is_refused():
    capture = held_capture([])
    with pytest.raises(ValueError):
        settling_time(capture, "v1p", "v1n", 0.5e-6, 0.88e-6, 1e-3)


@pytest.mark.parametrize("lag", [0.5e-9, -0.5e-9])
def test_held_steps_timed_from_the_later_edge(lag):
    # The output starts with the later edge, so the time is the same
    # whichever of p2 and p2d comes last.
    capture = held_capture([(0.5e-6, -0.8, TAU), (1.5e-6, 0.8, TAU)], lag=lag)
    steps = held_step_settling(capture, "v1p", "v1n", 1.8, 1e-3, 380e-9)
    assert [step for step, _ in steps] == pytest.approx([-0.8, 0.8], abs=1e-6)
    assert [settle for _, settle in steps] == pytest.approx([SETTLE_0P1] * 2, abs=0.02e-9)


def test_held_steps_from_p2_when_p2d_is_late():
    # The output starts with p2 here, so a later p2d shortens the time by
    # its lag.
    capture = held_capture([(0.5e-6, -0.8, TAU)])
    capture["p2d"] = np.interp(capture["time"] - 0.5e-9, capture["time"], capture["p2d"])
    (_, settle), = held_step_settling(capture, "v1p", "v1n", 1.8, 1e-3, 380e-9)
    assert settle == pytest.approx(SETTLE_0P1 - 0.5e-9, abs=0.02e-9)


def test_held_steps_need_the_delayed_phase():
    capture = held_capture([(0.5e-6, -0.8, TAU)])
    capture["p2d"] = np.zeros_like(capture["time"])
    with pytest.raises(ValueError):
        held_step_settling(capture, "v1p", "v1n", 1.8, 1e-3, 380e-9)


@pytest.mark.parametrize("down_tau, up_tau", [(6e-9, 4e-9), (4e-9, 6e-9)])
def test_int1_step_takes_the_slower_step_in_both_orders(bench_script, down_tau, up_tau):
    capture = held_capture([(0.5e-6, -0.8, down_tau), (1.5e-6, 0.8, up_tau)])
    result = bench_script("int1_step_post").figures(capture, 1.8, 0.8)
    assert result["settle_down_ns"] == pytest.approx(down_tau * math.log(1e3) * 1e9, abs=0.02)
    assert result["settle_up_ns"] == pytest.approx(up_tau * math.log(1e3) * 1e9, abs=0.02)
    assert result["settle_ns"] == pytest.approx(6e-9 * math.log(1e3) * 1e9, abs=0.02)


@pytest.mark.parametrize("steps", [
    [(0.5e-6, 0.8, TAU), (1.5e-6, -0.8, TAU)],
    [(0.5e-6, -0.4, TAU), (1.5e-6, 0.4, TAU)],
    [(0.5e-6, -0.8, TAU)],
])
def test_int1_step_refuses_wrong_steps(bench_script, steps):
    with pytest.raises(ValueError):
        bench_script("int1_step_post").figures(held_capture(steps), 1.8, 0.8)


def test_int1_step_fails_on_a_missing_capture(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.8",
                       SIGNOFF_VREFP="1.3", SIGNOFF_VREFN="0.5")
    path = Path(__file__).resolve().parents[1] / "bench" / "int1_step_post.py"
    result = subprocess.run([sys.executable, str(path)], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout
