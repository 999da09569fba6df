# ============================================================================
# blocks.py  integrator fits from transistor runs at one corner
# ============================================================================

import numpy as np

from . import spice
from .fit import GAIN_BUDGET, OFFSET_BUDGET, POLE_BUDGET, fit_stage1, fit_stage2
from .measure import (CLOCK_PERIOD, P1_END_NS, bits, common_mode, cycle_time, read_capture,
                      sample)
from .modulator import run

FIT_WARM    = 24
FIT_CYCLES  = 84
FIT_SEED    = 20261222
SEGMENT     = 10
LEVEL_FS    = 0.2
RANGE_LIMIT = 0.5
CM_LIMIT    = 5e-3

# Edges of the bench sources, in ns into the cycle
X_CHANGE_NS  = 60.0
V1_CHANGE_NS = 55.0
D_CHANGE_NS  = 98.4


def fit_stimulus(cycles, seed=FIT_SEED, vref=0.8):
    """Held input levels and an ideal loop's v1 and d1 for the fit runs.

    The input holds each level for SEGMENT cycles so that the first
    integrator's mean moves and its leak shows, and the levels stay within
    LEVEL_FS of full scale so that the ideal v1 stays within about 0.45 V.
    """
    generator = np.random.default_rng(seed)
    levels = generator.uniform(-LEVEL_FS, LEVEL_FS, cycles // SEGMENT + 1) * vref
    x = np.repeat(levels, SEGMENT)[:cycles]
    ideal = run(x, vref=vref)
    return {"x": x, "v1": ideal["v1"], "d1": ideal["d1"]}


def stimulus_text(corner, stimulus):
    """PWL sources of x, the stage-2 input and the first decisions."""
    cycles = len(stimulus["x"])
    start = np.arange(cycles) * CLOCK_PERIOD
    vcm, vdd = corner.vcm, corner.vdd

    # x[n] settles before the p1 of cycle n, d[n] and v1[n] change after it
    x_times = start - CLOCK_PERIOD + X_CHANGE_NS * 1e-9
    d_times = start + D_CHANGE_NS * 1e-9
    v1_times = start + V1_CHANGE_NS * 1e-9
    x = stimulus["x"]

    # The first cycle sees the loop's history, v1 = 0 and d = 0
    def history(values, times):
        return np.concatenate(([0.0], values)), np.concatenate(([0.0], times))

    v1, v1_times = history(stimulus["v1"], v1_times)
    d1, d1_times = history(vdd * stimulus["d1"], d_times)
    lines = [
        "* Fit stimulus, written by the command bench",
        f".csparam tstop = {(cycles + 0.6) * CLOCK_PERIOD:.6g}",
        f"VXP xps 0 PWL({spice.pwl(vcm + x / 2, x_times, 1e-9)})",
        f"VXN xns 0 PWL({spice.pwl(vcm - x / 2, x_times, 1e-9)})",
        f"VUP ups 0 PWL({spice.pwl(vcm + v1 / 2, v1_times, 5e-9)})",
        f"VUN uns 0 PWL({spice.pwl(vcm - v1 / 2, v1_times, 5e-9)})",
        f"VD1 d1s 0 PWL({spice.pwl(d1, d1_times, 0.2e-9)})",
    ]
    return "\n".join(lines) + "\n"


def held_times(cycles):
    """Where the outputs of cycles 1 ... cycles are held, before the next p1 opens.

    A nanosecond after p2 opens the outputs still carry about 0.07% of the
    cycle's step, which the hold phase settles without moving Cf's charge,
    so the held value is the integrator's state. It is also what the
    second stage samples.
    """
    return cycle_time(np.arange(2, cycles + 2), P1_END_NS)


def sampled_outputs(capture, cycles):
    """v1 and v2 of cycles 1 ... cycles, held."""
    times = held_times(cycles)
    v1 = sample(capture, "v1p", times) - sample(capture, "v1n", times)
    v2 = sample(capture, "v2p", times) - sample(capture, "v2n", times)
    return v1, v2


def check_fit(fit, budgets):
    """Raises ValueError when a parameter's standard error exceeds its budget."""
    for name, budget in budgets.items():
        if fit.deviation[name] > budget:
            raise ValueError(f"the fit's {name} has a standard error of "
                             f"{fit.deviation[name]:.3g}, beyond its budget of {budget:g}")


def fit_blocks(corner, warm=FIT_WARM, cycles=FIT_CYCLES, seed=FIT_SEED, timeout_s=1800):
    """Stage 1 and stage 2 fits from one transistor run at the corner.

    Raises ValueError when either output leaves +-RANGE_LIMIT in the fitted
    window, because the fit would then describe a clipped integrator, when
    either output's common mode is more than CM_LIMIT from vcm as the window
    opens, and when the first stage's fit misses its budget.
    """
    total = warm + cycles
    stimulus = fit_stimulus(total, seed, corner.vref)
    deck = spice.compose(corner, "bench/int_fit.spice", "int_fit",
                         stimulus=stimulus_text(corner, stimulus))
    spice.run(deck, timeout_s)
    capture = read_capture(deck.parent / "capture.txt")
    v1, v2 = sampled_outputs(capture, total)

    window = slice(warm, total)
    start = cycle_time(np.array([warm + 1]), P1_END_NS)
    common_modes = [float(common_mode(capture, f"{name}p", f"{name}n", start, corner.vcm)[0])
                    for name in ("v1", "v2")]
    if max(abs(value) for value in common_modes) > CM_LIMIT:
        raise ValueError(f"output common modes {common_modes[0] * 1e3:.2f} and "
                         f"{common_modes[1] * 1e3:.2f} mV as the fit window opens, "
                         f"beyond {CM_LIMIT * 1e3:g} mV")
    for name, values in (("v1", v1), ("v2", v2)):
        peak = float(np.max(np.abs(values[window])))
        if peak > RANGE_LIMIT:
            raise ValueError(f"{name} reaches {peak:.3f} V in the fit window, "
                             f"beyond +-{RANGE_LIMIT} V")

    # Second-stage decisions of each cycle's strobe, read before the next p2
    s1 = 2.0 * stimulus["d1"] - 1
    s2 = 2.0 * bits(capture, "d2", cycle_time(np.arange(2, total + 2), 49.0), corner.vdd) - 1
    stage1 = fit_stage1(v1[window], stimulus["x"][window], s1[window], corner.vref)
    stage2 = fit_stage2(v2[window], stimulus["v1"][window], s1[window], s2[window],
                        corner.vref)
    check_fit(stage1, {"offset": OFFSET_BUDGET, "gain": GAIN_BUDGET, "gain_dac": GAIN_BUDGET,
                       "pole": POLE_BUDGET})
    return {"stage1": stage1, "stage2": stage2, "common_modes": common_modes,
            "v1_peak": float(np.max(np.abs(v1[window]))),
            "v2_peak": float(np.max(np.abs(v2[window])))}


def print_fits(fits):
    """The fitted parameters as figures."""
    stage1 = fits["stage1"].stage
    stage2 = fits["stage2"].stage
    print(f"g1 = {stage1.gain:.6f}")
    print(f"g1_dac = {stage1.gain_dac:.6f}")
    print(f"leak1_ppm = {(1 - stage1.pole) * 1e6:.2f}")
    print(f"offset1_uv = {stage1.offset * 1e6:.2f}")
    print(f"fit1_residual_uv = {fits['stage1'].residual * 1e6:.2f}")
    print(f"fit1_read_ppm = {fits['stage1'].read * 1e6:.1f}")
    print(f"g2_v1 = {stage2.gain_v1:.6f}")
    print(f"g2_dac = {stage2.gain_dac:.6f}")
    print(f"leak2_ppm = {(1 - stage2.pole) * 1e6:.2f}")
    print(f"offset2_uv = {stage2.offset * 1e6:.2f}")
    print(f"fit2_residual_uv = {fits['stage2'].residual * 1e6:.2f}")
    print(f"fit2_read_ppm = {fits['stage2'].read * 1e6:.1f}")
    print(f"fit_v1_peak_v = {fits['v1_peak']:.4f}")
    print(f"fit_v2_peak_v = {fits['v2_peak']:.4f}")
    print(f"fit_cm_mv = {1e3 * max(abs(value) for value in fits['common_modes']):.3f}")
    deviation = fits["stage1"].deviation
    print(f"fit1_pole_sd_ppm = {deviation['pole'] * 1e6:.2f}")
    print(f"fit1_gain_sd_pct = {deviation['gain'] * 100:.4f}")
    print(f"fit1_offset_sd_uv = {deviation['offset'] * 1e6:.2f}")


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

NOISE_NAMES = [f"noise_p{phase} stage{stage} {span}"
               for phase in (1, 2) for stage in (1, 2) for span in ("total", "band")]


def parse_figures(text, names):
    """Values of `name = number` lines; each name must appear exactly once."""
    found = {}
    for line in text.splitlines():
        fields = line.split("=")
        if len(fields) != 2 or fields[0].strip() not in names:
            continue
        name = fields[0].strip()
        if name in found:
            raise ValueError(f"{name} is printed twice")
        try:
            found[name] = float(fields[1])
        except ValueError:
            raise ValueError(f"{name} has no number: {line.strip()}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    for name, value in found.items():
        if not np.isfinite(value) or value < 0:
            raise ValueError(f"{name} = {value} is not a noise voltage")
    return found


# Sampling island of each stage, per side: the top plate's capacitors, which
# the top-plate switch leaves holding kT C of charge noise at the end of p1,
# and the feedback capacitor that takes that charge in p2.
SAMPLING_ISLAND_F = {1: 1e-12, 2: 2e-12}
FEEDBACK_F        = {1: 2e-12, 2: 2e-12}
BOLTZMANN         = 1.380649e-23


def sampled_ktc(stage, temp_c):
    """Rms output noise a cycle of the charge kT C that p1 leaves, both sides."""
    charge = 2 * BOLTZMANN * (temp_c + 273.15) * SAMPLING_ISLAND_F[stage]
    return float(np.sqrt(charge)) / FEEDBACK_F[stage]


def state_noise(figures, stage, temp_c, osr=64):
    """Rms noise a cycle of one stage's output, white-equivalent.

    The p1 and p2 charges add, and the model's white samples fold 1/osr of
    that power into the band, as sampling folds the wideband noise. The
    kit's switches make less thermal noise than 4kT/R in the .noise run, so
    the p1 charge is taken at no less than kT C. The continuous-time noise
    in the band (mostly the OTA's flicker noise) comes on top, so it is
    added at osr times its power. Its white share is counted twice by that,
    which errs high.
    """
    p1 = max(figures[f"noise_p1 stage{stage} total"], sampled_ktc(stage, temp_c)) ** 2
    p2 = figures[f"noise_p2 stage{stage} total"] ** 2
    band = figures[f"noise_p2 stage{stage} band"] ** 2
    return float(np.sqrt(p1 + p2 + osr * band))


def noise_estimate(corner, timeout_s=900):
    """Noise of both stages from the static-phase .noise runs at the corner."""
    deck = spice.compose(corner, "bench/int_noise.spice", "int_noise")
    text = spice.run(deck, timeout_s)
    figures = parse_figures(text, NOISE_NAMES)
    return (figures, state_noise(figures, 1, corner.temp),
            state_noise(figures, 2, corner.temp))
