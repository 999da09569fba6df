# ============================================================================
# test_model.py  spectrum, fit, replay and trim measurements
# ============================================================================

import math

import numpy as np
import pytest

from hokanmash.blocks import (FIT_CYCLES, FIT_WARM, NOISE_NAMES, check_fit, fit_stimulus,
                              held_times, parse_figures, state_noise, stimulus_text)
from hokanmash.cancel import cancel
from hokanmash.fit import (fit_stage1, fit_stage2, replay_stage1, replay_stage2,
                           rms_error_pct_fs, OFFSET_BUDGET, GAIN_BUDGET, POLE_BUDGET)
from hokanmash.modulator import Stage1, Stage2, run, sine
from hokanmash.spectrum import analyse, band_edge_bin, harmonic_dbc, inband_noise, sndr_db
from hokanmash.trim import (MIN_CYCLES, least_noise_code, noise_by_code, read_capture,
                            trim, write_capture)

VREF = 0.8


# ----------------------------------------------------------------------------
# Known records
# ----------------------------------------------------------------------------

def flat_noise(length, power, seed):
    """Tones on every third bin with random phases, total power `power`.

    Hann lobes of bins three apart do not overlap, so the record's power in
    any span of bins is known exactly, as for white noise of that variance.
    """
    bins = np.arange(3, length // 2 - 1, 3)
    amplitude = math.sqrt(2 * power / len(bins))
    phases = np.random.default_rng(seed).uniform(0, 2 * np.pi, len(bins))
    n = np.arange(length)
    record = np.zeros(length)
    for b, phase in zip(bins, phases):
        record += amplitude * np.cos(2 * np.pi * b * n / length + phase)
    return record


def test_sndr_of_tone_and_known_noise():
    length = 16384
    amplitude = 0.25
    noise_power = 1e-6
    record = sine(length, 37, amplitude) + flat_noise(length, noise_power, 7)
    expected = 10 * math.log10((amplitude ** 2 / 2) / (noise_power / 64))
    assert sndr_db(record) == pytest.approx(expected, abs=0.1)


def test_inband_noise_is_a_64th_of_flat_noise():
    length = 16384
    record = sine(length, 41, 0.3) + flat_noise(length, 4e-6, 3)
    assert inband_noise(record) == pytest.approx(4e-6 / 64, rel=0.02)


def test_harmonics_are_distortion_not_noise():
    length = 16384
    record = (sine(length, 21, 0.5) + sine(length, 42, 0.005)
              + flat_noise(length, 1e-8, 5))
    result = analyse(record)
    assert result["tone_bin"] == 21
    assert harmonic_dbc(result, 2) == (pytest.approx(-40, abs=0.1), False)
    level, bound = harmonic_dbc(result, 3)
    assert bound and level < -60
    assert result["noise"] == pytest.approx(1e-8 / 64, rel=0.05)
    assert result["sndr_db"] == pytest.approx(40, abs=0.1)


def test_band_edge_needs_whole_bands():
    assert band_edge_bin(262144) == 2048
    with pytest.raises(ValueError):
        band_edge_bin(1000)


@pytest.mark.parametrize("record", [[], [1.0] * 100, [float("nan")] * 256, [[0.0] * 256]])
def test_spectrum_refuses_bad_records(record):
    with pytest.raises(ValueError):
        sndr_db(record)


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def test_ideal_cascade_reaches_its_quantization_floor():
    cycles = 65536
    result = run(sine(cycles, 131, 0.4))
    y = cancel(result["d1"], result["d2"], 0) / 4096 * VREF
    assert 71 < sndr_db(y) < 75


def test_leak_costs_sndr_that_the_matching_code_returns():
    cycles = 65536
    x = sine(cycles, 131, 0.4)
    leaky = run(x, Stage1(pole=1 - 12 / 4096))
    untrimmed = sndr_db(cancel(leaky["d1"], leaky["d2"], 0) / 4096 * VREF)
    trimmed = sndr_db(cancel(leaky["d1"], leaky["d2"], 12) / 4096 * VREF)
    assert trimmed > untrimmed + 3


def test_model_noise_is_seeded():
    x = sine(4096, 5, 0.4)
    stage = Stage1(noise=1e-3)
    first = run(x, stage, seed=4)
    assert np.array_equal(first["d1"], run(x, stage, seed=4)["d1"])
    assert not np.array_equal(first["v1"], run(x, stage, seed=5)["v1"])


# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

def held_levels(cycles, seed):
    levels = np.random.default_rng(seed).uniform(-0.1, 0.1, cycles // 20 + 1)
    return np.repeat(levels, 20)[:cycles]


def test_fit_recovers_stage1_within_budget():
    x = held_levels(160, 1)
    ideal = run(x)
    s1 = 2.0 * ideal["d1"] - 1
    truth = Stage1(gain=0.4962, pole=1 - 4.5e-4, offset=-1.3e-3, gain_dac=0.5011)
    v1 = replay_stage1(truth, 0.05, x, s1)
    v1 = v1 + 30e-6 * np.random.default_rng(2).standard_normal(len(v1))
    fitted = fit_stage1(v1, x, s1).stage
    assert abs(fitted.offset - truth.offset) < OFFSET_BUDGET
    assert abs(fitted.gain / truth.gain - 1) < GAIN_BUDGET
    assert abs(fitted.gain_dac / truth.gain_dac - 1) < GAIN_BUDGET
    assert (fitted.gain_dac - fitted.gain) == pytest.approx(0.0049, abs=2e-4)
    assert abs(fitted.pole - truth.pole) < POLE_BUDGET


def test_fit_recovers_stage2_within_budget():
    x = held_levels(160, 3)
    ideal = run(x)
    s1 = 2.0 * ideal["d1"] - 1
    s2 = 2.0 * ideal["d2"] - 1
    truth = Stage2(gain_v1=0.503, gain_dac=0.2485, pole=1 - 7e-4, offset=0.8e-3)
    v2 = replay_stage2(truth, -0.02, ideal["v1"], s1, s2)
    v2 = v2 + 30e-6 * np.random.default_rng(4).standard_normal(len(v2))
    fitted = fit_stage2(v2, ideal["v1"], s1, s2).stage
    assert abs(fitted.offset - truth.offset) < OFFSET_BUDGET
    assert abs(fitted.gain_v1 / truth.gain_v1 - 1) < GAIN_BUDGET
    assert abs(fitted.gain_dac / truth.gain_dac - 1) < GAIN_BUDGET
    assert abs(fitted.pole - truth.pole) < POLE_BUDGET


def test_fit_sign_of_offset_and_leak():
    x = held_levels(160, 5)
    s1 = 2.0 * run(x)["d1"] - 1
    for offset, pole in ((2e-3, 1 - 1e-3), (-2e-3, 1 - 3e-3)):
        v1 = replay_stage1(Stage1(offset=offset, pole=pole), 0.0, x, s1)
        fitted = fit_stage1(v1, x, s1).stage
        assert fitted.offset == pytest.approx(offset, abs=1e-9)
        assert fitted.pole == pytest.approx(pole, abs=1e-12)


def test_fit_refuses_short_record():
    x = held_levels(30, 1)
    s1 = 2.0 * run(x)["d1"] - 1
    with pytest.raises(ValueError):
        fit_stage1(replay_stage1(Stage1(), 0.0, x, s1), x, s1)


def test_fit_refuses_garbled_records():
    x = held_levels(160, 1)
    s1 = 2.0 * run(x)["d1"] - 1
    v1 = replay_stage1(Stage1(), 0.0, x, s1)
    broken = v1.copy()
    broken[40] = np.nan
    with pytest.raises(ValueError):
        fit_stage1(broken, x, s1)
    with pytest.raises(ValueError):
        fit_stage1(v1[:-1], x, s1)
    with pytest.raises(ValueError):
        fit_stage1(v1, x, (s1 + 1) / 2)
    with pytest.raises(ValueError):
        fit_stage1(v1, np.zeros(160), np.ones(160))


# ----------------------------------------------------------------------------
# Replay error
# ----------------------------------------------------------------------------

def test_replay_error_in_percent_of_full_scale():
    measured = np.zeros(200)
    model = np.where(np.arange(200) % 2, 4e-3, -4e-3)
    assert rms_error_pct_fs(model, measured) == pytest.approx(0.5)
    assert rms_error_pct_fs(measured, model) == pytest.approx(0.5)


def test_replay_error_refuses_mismatched_records():
    with pytest.raises(ValueError):
        rms_error_pct_fs(np.zeros(200), np.zeros(199))
    with pytest.raises(ValueError):
        rms_error_pct_fs([], [])
    with pytest.raises(ValueError):
        rms_error_pct_fs([np.inf] * 3, [0.0] * 3)


# ----------------------------------------------------------------------------
# Trim
# ----------------------------------------------------------------------------

@pytest.fixture(scope="module")
def leaky_capture():
    """A model capture whose first integrator leaks by 6/4096."""
    x = sine(MIN_CYCLES, 523, 0.4)
    result = run(x, Stage1(pole=1 - 6 / 4096, noise=60e-6), seed=11)
    return result["d1"], result["d2"]


def test_trim_returns_the_code_of_known_leakage(leaky_capture):
    code, noise = trim(*leaky_capture)
    assert code == 6
    assert noise[6] < noise[5] and noise[6] < noise[7]


def test_trim_ties_break_to_the_lower_code_in_either_order():
    assert least_noise_code({9: 1.0, 4: 1.0, 12: 2.0}) == 4
    assert least_noise_code({12: 2.0, 4: 1.0, 9: 1.0}) == 4
    assert least_noise_code({3: 0.5, 7: 0.25}) == 7
    assert least_noise_code({7: 0.25, 3: 0.5}) == 7


def test_trim_codes_offered_in_either_order(leaky_capture):
    forward = noise_by_code(*leaky_capture, codes=[5, 6, 7])
    backward = noise_by_code(*leaky_capture, codes=[7, 6, 5])
    assert least_noise_code(forward) == least_noise_code(backward) == 6


def test_trim_refuses_truncated_and_mismatched_captures(leaky_capture):
    d1, d2 = leaky_capture
    with pytest.raises(ValueError):
        trim(d1[:MIN_CYCLES - 1], d2[:MIN_CYCLES - 1])
    with pytest.raises(ValueError):
        trim(d1, d2[:-1])


def test_trim_refuses_a_capture_without_a_tone():
    zeros = np.zeros(MIN_CYCLES, dtype=np.int64)
    with pytest.raises(ValueError, match="tone"):
        trim(zeros, np.ones(MIN_CYCLES, dtype=np.int64))
    idle = run(np.zeros(MIN_CYCLES), Stage1(noise=1e-3), seed=3)
    with pytest.raises(ValueError, match="tone"):
        trim(idle["d1"], idle["d2"])


def test_trim_capture_file_round_trip(tmp_path, leaky_capture):
    d1, d2 = leaky_capture
    path = tmp_path / "capture.txt"
    write_capture(path, d1, d2)
    back1, back2 = read_capture(path)
    assert np.array_equal(back1, d1) and np.array_equal(back2, d2)


@pytest.mark.parametrize("text", ["", "d2 d1\n0 1\n", "d1 d2\n0 1\n1 2\n", "d1 d2\n0\n",
                                  "d1 d2\n0 1 1\n", "d1 d2\nx 1\n"])
def test_trim_refuses_garbled_capture_files(tmp_path, text):
    path = tmp_path / "capture.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_capture(path)


def test_trim_refuses_a_missing_file(tmp_path):
    with pytest.raises(ValueError):
        read_capture(tmp_path / "absent.txt")


# ----------------------------------------------------------------------------
# Noise estimate
# ----------------------------------------------------------------------------

def noise_log(**values):
    figures = {name: 10e-6 for name in NOISE_NAMES}
    figures.update(values)
    return "\n".join(f"{name} = {value}" for name, value in figures.items())


def test_state_noise_adds_phases_in_power():
    figures = parse_figures(noise_log(**{"noise_p1 stage1 total": 30e-6,
                                         "noise_p2 stage1 total": 40e-6,
                                         "noise_p2 stage1 band": 1e-6}), NOISE_NAMES)
    assert state_noise(figures, 1) == pytest.approx(math.sqrt(30e-6 ** 2 + 40e-6 ** 2
                                                              + 64 * 1e-6 ** 2))


def test_state_noise_keeps_in_band_flicker_power():
    figures = parse_figures(noise_log(**{"noise_p1 stage1 total": 0.0,
                                         "noise_p2 stage1 total": 80e-6,
                                         "noise_p2 stage1 band": 20e-6}), NOISE_NAMES)
    sigma = state_noise(figures, 1)
    # The folded share of the total and the band's own power, in the band
    assert sigma ** 2 / 64 == pytest.approx(80e-6 ** 2 / 64 + 20e-6 ** 2)


def test_noise_figures_refuse_missing_and_garbled_lines():
    text = noise_log()
    with pytest.raises(ValueError):
        parse_figures("\n".join(text.splitlines()[1:]), NOISE_NAMES)
    with pytest.raises(ValueError):
        parse_figures(text.replace("= 1e-05", "= nan", 1), NOISE_NAMES)
    with pytest.raises(ValueError):
        parse_figures(text + "\n" + text.splitlines()[0], NOISE_NAMES)


# ----------------------------------------------------------------------------
# Fit run stimulus and sampling
# ----------------------------------------------------------------------------

class FakeCorner:
    vcm = 0.9
    vdd = 1.8
    vref = 0.8


def pwl_points(text, source):
    line = next(line for line in text.split("\nV") if line.startswith(source[1:]))
    numbers = [float(value) for value in
               line.split("PWL(")[1].split(")")[0].replace("+", " ").split()]
    return list(zip(numbers[0::2], numbers[1::2]))


def test_stimulus_edges_line_up_with_the_cycles():
    stimulus = {"x": np.array([0.1, -0.2, -0.2]), "v1": np.array([0.3, -0.1, 0.2]),
                "d1": np.array([1, 0, 1])}
    text = stimulus_text(FakeCorner, stimulus)
    # d holds the history 0 through cycle 1, then each decision from 98.4 ns
    assert pwl_points(text, "VD1")[:3] == [(0.0, 0.0), (pytest.approx(98.4e-9), 0.0),
                                          (pytest.approx(98.6e-9), 1.8)]
    # x[1] arrives at 60 ns of cycle 1, before the p1 of cycle 2 that samples it
    assert pwl_points(text, "VXP")[:3] == [(0.0, pytest.approx(0.95)),
                                          (pytest.approx(60e-9), pytest.approx(0.95)),
                                          (pytest.approx(61e-9), pytest.approx(0.8))]
    # The second stage sees v1 = 0 in cycle 1 and v1[0] from 55 ns
    assert pwl_points(text, "VUN")[:3] == [(0.0, 0.9), (pytest.approx(55e-9), 0.9),
                                          (pytest.approx(60e-9), pytest.approx(0.75))]


def test_outputs_are_held_before_the_next_p1_opens():
    assert held_times(3) == pytest.approx([145.5e-9, 245.5e-9, 345.5e-9])


def test_fit_budget_on_the_fit_stimulus():
    total = FIT_WARM + FIT_CYCLES
    stimulus = fit_stimulus(total)
    s1 = 2.0 * stimulus["d1"] - 1
    truth = Stage1(gain=0.4998, pole=1 - 3e-4, offset=-20e-6, gain_dac=0.5005)
    v1 = replay_stage1(truth, 0.0, stimulus["x"], s1)
    v1 = v1 + 20e-6 * np.random.default_rng(8).standard_normal(total)
    window = slice(FIT_WARM, total)
    fitted = fit_stage1(v1[window], stimulus["x"][window], s1[window])
    budgets = {"offset": OFFSET_BUDGET, "gain": GAIN_BUDGET, "gain_dac": GAIN_BUDGET,
               "pole": POLE_BUDGET}
    check_fit(fitted, budgets)
    assert abs(fitted.stage.pole - truth.pole) < POLE_BUDGET
    assert abs(fitted.stage.offset - truth.offset) < OFFSET_BUDGET
    with pytest.raises(ValueError, match="pole"):
        check_fit(fitted, {"pole": fitted.deviation["pole"] / 2})
