# ============================================================================
# test_model.py  spectrum, fit, replay and trim measurements
# ============================================================================

import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from hokanmash.blocks import (FIT_CYCLES, FIT_WARM, NOISE_NAMES, check_fit, fit_stimulus,
                              held_times, parse_figures, sampled_ktc, state_noise,
                              stimulus_text)
from hokanmash.cancel import cancel
from hokanmash.fit import (fit_stage1, fit_stage2, leak_between_levels, replay_stage1,
                           replay_stage2, rms_error_pct_fs, OFFSET_BUDGET, GAIN_BUDGET, POLE_BUDGET)
from hokanmash.modulator import Stage1, Stage2, run, sine
from hokanmash.spectrum import (analyse, band_edge_bin, fitted_bins, harmonic_dbc,
                                inband_noise, sndr_db)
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
    n = np.arange(length)
    tone = 21.37
    record = (0.5 * np.sin(2 * np.pi * tone * n / length + 0.4)
              + 0.005 * np.sin(2 * np.pi * 2 * tone * n / length + 1.1)
              + 1e-4 * np.random.default_rng(5).standard_normal(length))
    result = analyse(record)
    assert result["tone_bin"] == pytest.approx(tone, abs=1e-4)
    assert harmonic_dbc(result, 2) == (pytest.approx(-40, abs=0.1), False)
    level, bound = harmonic_dbc(result, 3)
    assert bound and level < -60
    assert result["noise"] == pytest.approx(1e-8 / 64, rel=0.05)
    assert result["sndr_db"] == pytest.approx(40, abs=0.1)


def test_inband_noise_does_not_depend_on_where_the_tone_falls():
    # One noise record under tones on and off the grid: the estimates agree
    # with each other far more closely than with the variance, whose own
    # scatter over 508 bins is about 5%.
    length = 65536
    n = np.arange(length)
    noise = 2e-3 * np.random.default_rng(9).standard_normal(length)
    expected = (2e-3) ** 2 / 64
    estimates = [inband_noise(0.5 * np.sin(2 * np.pi * tone * n / length + 0.7) + noise)
                 for tone in (311.0, 311.5, 311.27, 97.83)]
    assert max(estimates) / min(estimates) < 1.01
    assert estimates[0] == pytest.approx(expected, rel=0.15)


def test_fit_takes_eleven_sixths_of_a_bin():
    assert fitted_bins(4096) == pytest.approx(11 / 6, rel=1e-3)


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


def test_fit_takes_the_read_coupling_apart():
    # The output as read carries r times the sample that the next cycle
    # takes: x[n + 1] for v1[n], and v1[n] for v2[n], which the second stage
    # integrates into v2[n + 1]. The fit must return r with its sign and
    # leave the stage as it was.
    x = 0.3 * np.sin(2 * np.pi * np.arange(160) / 37.3) + 0.05 * np.cos(np.arange(160))
    ideal = run(x)
    s1 = 2.0 * ideal["d1"] - 1
    s2 = 2.0 * ideal["d2"] - 1
    first = Stage1(gain=0.4998, pole=1 - 5e-5, offset=-20e-6, gain_dac=0.5003)
    second = Stage2(gain_v1=0.5004, gain_dac=0.2495, pole=1 - 1.5e-4, offset=30e-6)
    for read in (-1.3e-3, 0.9e-3):
        v1 = replay_stage1(first, 0.01, x, s1)
        v1_read = v1 + read * np.append(x[1:], 0.0)
        fitted = fit_stage1(v1_read, x, s1)
        assert fitted.read == pytest.approx(read, abs=1e-9)
        assert fitted.stage.pole == pytest.approx(first.pole, abs=1e-9)
        assert fitted.stage.gain == pytest.approx(first.gain, abs=1e-9)

        v2 = replay_stage2(second, -0.02, ideal["v1"], s1, s2)
        v2_read = v2 + read * ideal["v1"]
        fitted = fit_stage2(v2_read, ideal["v1"], s1, s2)
        assert fitted.read == pytest.approx(read, abs=1e-9)
        assert fitted.stage.pole == pytest.approx(second.pole, abs=1e-9)
        assert fitted.stage.gain_v1 == pytest.approx(second.gain_v1, abs=1e-9)

    clean = fit_stage1(replay_stage1(first, 0.01, x, s1), x, s1)
    assert clean.read == pytest.approx(0.0, abs=1e-9)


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


def decaying_levels(leak, offset, gain, levels=(0.4, -0.4), cycles=40):
    """Held output, summing node and output of an integrator at each level."""
    v1, summing = [], []
    for level in levels:
        v = level
        for _ in range(cycles):
            v1.append(v)
            summing.append(-v / gain)
            v = (1 - leak) * v + offset
    return np.array(v1), np.array(summing), np.array(v1)


def test_leak_between_levels_known_answer():
    v1, summing, output = decaying_levels(200e-6, 3e-6, 5000.0)
    result = leak_between_levels(v1, summing, output, slice(1, 40), slice(41, 80), 0.5)
    assert result["leak"] == pytest.approx(200e-6, rel=0.01)
    assert result["leak_gain"] == pytest.approx(0.5 / 5000.0, rel=0.01)
    assert result["level"] == pytest.approx(0.4, rel=0.01)


def test_leak_between_levels_sign_and_order():
    v1, summing, output = decaying_levels(-100e-6, 0.0, 5000.0)
    result = leak_between_levels(v1, summing, output, slice(1, 40), slice(41, 80), 0.5)
    assert result["leak"] == pytest.approx(-100e-6, rel=0.01)
    with pytest.raises(ValueError, match="not above"):
        leak_between_levels(v1, summing, output, slice(41, 80), slice(1, 40), 0.5)


def test_leak_between_levels_refuses_bad_records():
    v1, summing, output = decaying_levels(200e-6, 0.0, 5000.0)
    with pytest.raises(ValueError):
        leak_between_levels(v1, summing[:-1], output, slice(1, 40), slice(41, 80), 0.5)
    v1[5] = np.nan
    with pytest.raises(ValueError):
        leak_between_levels(v1, summing, output, slice(1, 40), slice(41, 80), 0.5)
    with pytest.raises(ValueError, match="too few"):
        leak_between_levels(summing, summing, output, slice(0, 2), slice(41, 80), 0.5)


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


def off_bin_capture(leak, tone_bin, phase, seed=7):
    """A model capture of known leak under a -6 dBFS tone off the bin grid."""
    n = np.arange(MIN_CYCLES)
    x = 0.4 * np.sin(2 * np.pi * tone_bin * n / MIN_CYCLES + phase)
    result = run(x, Stage1(pole=1 - leak / 4096, noise=100e-6), seed=seed)
    return result["d1"], result["d2"]


# Leak in 1/4096, tone in bins of the 262,144-cycle record, phase in radians
OFF_BIN_CASES = [(3, 97.71, 0.3), (7, 523.3, 1.9), (12, 1111.5, 4.0), (3, 1440.56, 0.0),
                 (7, 1901.25, 2.7), (12, 250.83, 5.5), (7, 1717.07, 1.2), (3, 777.77, 3.3)]


@pytest.mark.parametrize("leak, tone_bin, phase", OFF_BIN_CASES)
def test_trim_returns_the_code_of_known_leakage_off_the_bin_grid(leak, tone_bin, phase):
    code, _ = trim(*off_bin_capture(leak, tone_bin, phase))
    assert code == leak


def test_trim_keeps_to_the_leak_when_the_tone_leaves_the_bin_grid():
    # A leak of 4.6/4096 lies between codes 4 and 5, whose noise differs by
    # less than the record's scatter, so either is right.
    for tone_bin in (1440, 1440.56):
        code, _ = trim(*off_bin_capture(4.6, tone_bin, 0.0, seed=11))
        assert code in (4, 5)


def test_trim_refuses_a_weak_tone():
    n = np.arange(MIN_CYCLES)
    weak = run(0.02 * np.sin(2 * np.pi * 523.3 * n / MIN_CYCLES), Stage1(noise=1e-5), seed=3)
    with pytest.raises(ValueError, match="dBFS"):
        trim(weak["d1"], weak["d2"])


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
    figures = parse_figures(noise_log(**{"noise_p1 stage1 total": 60e-6,
                                         "noise_p2 stage1 total": 40e-6,
                                         "noise_p2 stage1 band": 1e-6}), NOISE_NAMES)
    assert state_noise(figures, 1, 27) == pytest.approx(math.sqrt(60e-6 ** 2 + 40e-6 ** 2
                                                                  + 64 * 1e-6 ** 2))


def test_sampled_ktc_of_each_stage():
    # 0.5 sqrt(2kT / 1 pF) at 27 C, and sqrt(kT / 1 pF) for the 2 pF island
    assert sampled_ktc(1, 27) == pytest.approx(45.52e-6, rel=1e-3)
    assert sampled_ktc(2, 27) == pytest.approx(64.37e-6, rel=1e-3)
    assert sampled_ktc(1, 105) / sampled_ktc(1, -40) == pytest.approx(
        math.sqrt(378.15 / 233.15))


def test_state_noise_takes_p1_at_no_less_than_ktc():
    figures = parse_figures(noise_log(**{"noise_p1 stage1 total": 39.2e-6,
                                         "noise_p2 stage1 total": 0.0,
                                         "noise_p2 stage1 band": 0.0}), NOISE_NAMES)
    assert state_noise(figures, 1, 27) == pytest.approx(sampled_ktc(1, 27))
    assert state_noise(figures, 1, 27) > 39.2e-6 * 1.1


def test_state_noise_keeps_in_band_flicker_power():
    figures = parse_figures(noise_log(**{"noise_p1 stage1 total": 0.0,
                                         "noise_p2 stage1 total": 80e-6,
                                         "noise_p2 stage1 band": 20e-6}), NOISE_NAMES)
    sigma = state_noise(figures, 1, 27)
    # The folded share of the total and the band's own power, in the band
    p1 = sampled_ktc(1, 27) ** 2
    assert sigma ** 2 / 64 == pytest.approx((p1 + 80e-6 ** 2) / 64 + 20e-6 ** 2)


def test_noise_integration_reads_ktc_of_a_known_circuit(tmp_path):
    # The span and density of the noise deck's analysis, on 1 kohm and 1 pF
    deck = (Path(__file__).parent / "cases" / "ktc_noise.spice").read_text()
    (tmp_path / "ktc_noise.spice").write_text(deck)
    output = subprocess.run(["ngspice", "-b", "ktc_noise.spice"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=60).stdout
    values = [float(line.split("=")[1]) for line in output.splitlines()
              if line.strip().startswith("onoise_total")]
    assert len(values) == 1
    assert values[0] == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 1e-12), rel=0.01)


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


# ----------------------------------------------------------------------------
# Spread of short sine records
# ----------------------------------------------------------------------------

def test_sine_spread_input_is_the_deck_tone(bench_script):
    module = bench_script("sine_spread")
    x = module.sine_input()
    assert len(x) == 4136
    # three periods over the 4096 cycles of the record, sampled 46 ns in
    assert x[0] == pytest.approx(0.4 * math.sin(2 * math.pi * 3 * 0.46 / 4096))
    assert x[module.WARM + 4096 // 12] == pytest.approx(0.4 * math.sin(
        2 * math.pi * 3 * ((module.WARM + 4096 // 12) + 0.46) / 4096))


def test_sine_spread_of_the_ideal_cascade_is_nil(bench_script):
    module = bench_script("sine_spread")
    values = module.spread(draws=3, offset1=0.0, offset2=0.0, leak=0.0)
    ideal = module.record_sndr(module.sine_input())
    assert list(values) == pytest.approx([ideal] * 3, abs=1e-9)
    assert 68 < ideal < 76


def test_sine_spread_draws_differ(bench_script):
    values = bench_script("sine_spread").spread(draws=6)
    assert values.std() > 0.3


def test_sine_spread_needs_two_draws(bench_script):
    with pytest.raises(ValueError):
        bench_script("sine_spread").spread(draws=1)
