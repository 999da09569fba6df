# ============================================================================
# spectrum.py  in-band noise, SNDR and harmonics of a record
# ============================================================================

import math

import numpy as np

CLOCK_HZ = 10e6
OSR      = 64

# Bins of DC left out of the noise
DC_BINS = 3

# A harmonic is found where its fitted power stands this many times above
# what a fit of the noise alone would give (chance 4.5e-5 for white noise)
DETECT_RATIO = 10.0

# Frequency refinement of the tone fit
FIT_ITERATIONS = 20
FIT_TOLERANCE  = 1e-9


def _record(y, min_length):
    y = np.asarray(y, dtype=float)
    if y.ndim != 1:
        raise ValueError("the record must be a one-dimensional sequence")
    if len(y) < min_length:
        raise ValueError(f"the record holds {len(y)} samples, at least {min_length} are needed")
    if not np.isfinite(y).all():
        raise ValueError("the record holds non-finite values")
    return y


def band_edge_bin(length, osr=OSR):
    """Highest bin inside the band fs/(2 osr)."""
    if length % (2 * osr):
        raise ValueError(f"a record of {length} samples does not divide into "
                         f"the band of {2 * osr} parts")
    return length // (2 * osr)


def hann(length):
    return np.hanning(length + 1)[:-1]


def power_spectrum(y):
    """One-sided power a bin, Hann window, scaled so a bin sums to power.

    A sine of amplitude A sums to A**2 / 2 over its main lobe, and white
    noise of variance s2 gives s2 * 2 / N in each bin.
    """
    y = _record(y, 2 * OSR)
    window = hann(len(y))
    spectrum = np.abs(np.fft.rfft((y - y.mean()) * window)) ** 2
    return 2.0 * spectrum / (len(y) * np.sum(window ** 2))


# ----------------------------------------------------------------------------
# Tone fit
# ----------------------------------------------------------------------------
# The tone is taken out of the record by a least-squares sine fit that also
# finds its frequency (the four-parameter fit of the IEEE standard for
# digitizing waveform recorders), so the noise left in the band does not
# depend on where the tone falls against the bin grid. A Hann window leaves
# an off-bin tone's sidelobes 25 dB above the noise of a 262,144-cycle
# record, and that leakage moves with the trim code. The fit is weighted by
# the same Hann window through which the residual is then measured, which
# keeps the shaped noise above the band out of the fitted tone.

def _basis(length, frequency, orders):
    phase = 2 * np.pi * frequency * (np.arange(length) - (length - 1) / 2) / length
    columns = [np.ones(length)]
    for order in orders:
        columns += [np.cos(order * phase), np.sin(order * phase)]
    return np.column_stack(columns), phase


def _solve(y, basis, weight):
    root = np.sqrt(weight)
    coefficients, *_ = np.linalg.lstsq(basis * root[:, None], y * root, rcond=None)
    return coefficients


def _start_frequency(y, window, edge, dc):
    """Strongest bin above DC in the band, moved by the Hann three-bin rule."""
    spectrum = np.abs(np.fft.rfft((y - y.mean()) * window))
    band = spectrum[dc + 1:edge + 1]
    if band.size == 0:
        raise ValueError("the band holds no bins above DC")
    peak = dc + 1 + int(np.argmax(band))
    left, centre, right = spectrum[peak - 1], spectrum[peak], spectrum[peak + 1]
    return peak + 2.0 * (right - left) / (left + 2.0 * centre + right)


def fit_tone(y, osr=OSR, harmonics=(), dc=DC_BINS, frequency=None):
    """Frequency in bins, and DC and the tone and its harmonics as fitted.

    Returns the frequency, the fitted record of DC and the fundamental, the
    fitted record of the harmonics, and the power A**2 / 2 of each order.
    A frequency that is given is taken as it is.
    """
    y = _record(y, 2 * osr)
    length = len(y)
    edge = band_edge_bin(length, osr)
    window = hann(length)
    if frequency is None:
        frequency = _refine(y, window, _start_frequency(y, window, edge, dc))
    if not dc < frequency <= edge:
        raise ValueError(f"the fitted tone at bin {frequency:.3f} lies outside the band")

    orders = (1,) + tuple(harmonics)
    basis, _ = _basis(length, frequency, orders)
    coefficients = _solve(y, basis, window)
    fundamental = basis[:, :3] @ coefficients[:3]
    overtones = basis[:, 3:] @ coefficients[3:]
    power = {order: float(coefficients[1 + 2 * index] ** 2
                          + coefficients[2 + 2 * index] ** 2) / 2
             for index, order in enumerate(orders)}
    return {"frequency": frequency, "fundamental": fundamental,
            "overtones": overtones, "power": power}


def _refine(y, window, frequency):
    """Gauss-Newton on the frequency, with DC and the tone linear."""
    length = len(y)
    for _ in range(FIT_ITERATIONS):
        basis, phase = _basis(length, frequency, (1,))
        dc_level, a, b = _solve(y, basis, window)
        slope = 2 * np.pi * (np.arange(length) - (length - 1) / 2) / length
        derivative = slope * (-a * np.sin(phase) + b * np.cos(phase))
        step = _solve(y - basis @ (dc_level, a, b),
                      np.column_stack([basis, derivative]), window)[-1]
        frequency += step
        if abs(step) < FIT_TOLERANCE:
            break
    else:
        raise ValueError("the tone fit did not settle on a frequency")
    return frequency


def fitted_bins(length):
    """Bins of white noise that the fit of one sinusoid takes out of the residual.

    For a fit weighted by the window w, read through the same window, this
    is N (2 sum(w^3) / sum(w) - (sum(w^2) / sum(w))^2) / sum(w^2), which is
    11/6 for the Hann window.
    """
    window = hann(length)
    s1, s2, s3 = np.sum(window), np.sum(window ** 2), np.sum(window ** 3)
    return length * (2 * s3 / s1 - (s2 / s1) ** 2) / s2


def _band_power(residual, edge, dc, sinusoids):
    """Residual power over the band above DC, at the mean level a bin.

    The DC bins, and the noise that the fitted sinusoids took with them,
    are counted at the mean level of the bins that are left.
    """
    power = power_spectrum(residual)
    band = power[dc + 1:edge + 1]
    left = band.size - sinusoids * fitted_bins(len(residual))
    if left < 1:
        raise ValueError("no bins of the band are left for noise")
    return float(np.sum(band)) * edge / left


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def analyse(y, osr=OSR, harmonics=(2, 3), dc=DC_BINS):
    """Signal, noise and distortion of a record with one tone, in the band.

    Noise is what the band holds once DC, the tone and its in-band
    harmonics are fitted out. A harmonic's distortion is its fitted power,
    which a fit of pure noise would put at the noise of one equivalent
    noise bandwidth of the window; a harmonic below that is a bound.
    """
    y = _record(y, 2 * osr)
    length = len(y)
    edge = band_edge_bin(length, osr)
    first = fit_tone(y, osr, (), dc)
    inside = tuple(order for order in harmonics if order * first["frequency"] <= edge)
    tone = fit_tone(y, osr, inside, dc)

    noise = _band_power(y - tone["fundamental"] - tone["overtones"], edge, dc,
                        1 + len(inside))
    window = hann(length)
    floor = DETECT_RATIO * noise / edge * length * np.sum(window ** 2) / np.sum(window) ** 2
    harmonic_power = {order: tone["power"].get(order) for order in harmonics}
    harmonic_floor = {order: (floor if order in inside else None) for order in harmonics}
    distortion = sum(tone["power"][order] for order in inside)

    # A constant record leaves only rounding in the fit
    signal = tone["power"][1]
    if noise <= 0 or signal <= 1e-12 * float(np.mean(y ** 2)):
        raise ValueError("the record has no tone or no noise in the band")
    return {
        "tone_bin":   tone["frequency"],
        "signal":     signal,
        "noise":      noise,
        "distortion": distortion,
        "harmonics":  harmonic_power,
        "floors":     harmonic_floor,
        "sndr_db":    10.0 * math.log10(signal / (noise + distortion)),
    }


def sndr_db(y, osr=OSR):
    """Signal to noise and distortion over the band, in dB."""
    return analyse(y, osr)["sndr_db"]


def inband_noise(y, osr=OSR, dc=DC_BINS, frequency=None):
    """In-band power of everything but DC and the fitted tone."""
    y = _record(y, 2 * osr)
    tone = fit_tone(y, osr, (), dc, frequency)
    return _band_power(y - tone["fundamental"], band_edge_bin(len(y), osr), dc, 1)


def spectrum_dbfs(y, clock_hz=CLOCK_HZ):
    """Frequency of each bin in Hz and its power in dB of a full-scale sine."""
    power = power_spectrum(y)
    frequency = np.arange(len(power)) * clock_hz / len(y)
    return frequency, 10.0 * np.log10(np.maximum(power, 1e-30) / 0.5)


def harmonic_dbc(result, order):
    """A harmonic against the tone in dBc, and whether it is only a bound.

    A harmonic that does not stand DETECT_RATIO times above the noise of
    one equivalent noise bandwidth is given as that level, an upper bound.
    None for a harmonic outside the band.
    """
    value = result["harmonics"].get(order)
    if value is None:
        return None, False
    floor = result["floors"][order]
    bound = value < floor
    return 10.0 * math.log10(max(value, floor) / result["signal"]), bound
