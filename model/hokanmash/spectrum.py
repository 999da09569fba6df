# ============================================================================
# spectrum.py  in-band noise, SNDR and harmonics of a record
# ============================================================================

import math

import numpy as np

CLOCK_HZ = 10e6
OSR      = 64

# Bins of the Hann main lobe on each side of a tone, and of DC
LOBE_BINS = 3
DC_BINS   = 3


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


def power_spectrum(y):
    """One-sided power a bin, Hann window, scaled so a bin sums to power.

    A sine of amplitude A sums to A**2 / 2 over its main lobe, and white
    noise of variance s2 gives s2 * 2 / N in each bin.
    """
    y = _record(y, 2 * OSR)
    window = np.hanning(len(y) + 1)[:-1]
    spectrum = np.abs(np.fft.rfft((y - y.mean()) * window)) ** 2
    return 2.0 * spectrum / (len(y) * np.sum(window ** 2))


def _lobe(center, top, lobe=LOBE_BINS):
    return range(max(center - lobe, 0), min(center + lobe, top) + 1)


def tone_bin(power, edge, dc=DC_BINS):
    """The strongest bin of the band above the DC bins (the lowest of equals)."""
    band = power[dc + 1:edge + 1]
    if band.size == 0:
        raise ValueError("the band holds no bins above DC")
    return dc + 1 + int(np.argmax(band))


def _scaled_sum(power, edge, excluded):
    band = [b for b in range(1, edge + 1) if b not in excluded]
    if not band:
        raise ValueError("no bins of the band are left for noise")
    return float(np.sum(power[band])) * edge / len(band)


def analyse(y, osr=OSR, harmonics=(2, 3), lobe=LOBE_BINS, dc=DC_BINS):
    """Signal, noise and distortion of a record with one tone, in the band.

    Noise is every in-band bin outside DC, the tone's lobe and the
    harmonics' lobes, scaled up to the whole band so the excluded bins count
    at the mean level. A harmonic's distortion is its lobe's power less the
    noise that the lobe holds at that level. A short coherent record can
    narrow the lobes to one bin a side.
    """
    y = _record(y, 2 * osr)
    edge = band_edge_bin(len(y), osr)
    power = power_spectrum(y)
    tone = tone_bin(power, edge, dc)

    excluded = set(range(dc + 1)) | set(_lobe(tone, edge, lobe))
    lobes = {}
    for order in harmonics:
        center = order * tone
        if center <= edge:
            lobes[order] = set(_lobe(center, edge, lobe)) - excluded
            excluded |= lobes[order]

    noise = _scaled_sum(power, edge, excluded)
    density = noise / edge
    harmonic_power = {order: None for order in harmonics}
    harmonic_floor = {order: None for order in harmonics}
    for order, bins in lobes.items():
        harmonic_floor[order] = density * len(bins)
        harmonic_power[order] = max(0.0, float(sum(power[b] for b in bins))
                                    - harmonic_floor[order])
    distortion = sum(value for value in harmonic_power.values() if value)

    signal = float(np.sum(power[list(_lobe(tone, edge, lobe))]))
    if noise <= 0 or signal <= 0:
        raise ValueError("the record has no noise or no signal in the band")
    return {
        "tone_bin":   tone,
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


def inband_noise(y, osr=OSR):
    """In-band power of everything but DC and the tone's lobe."""
    y = _record(y, 2 * osr)
    edge = band_edge_bin(len(y), osr)
    power = power_spectrum(y)
    tone = tone_bin(power, edge)
    return _scaled_sum(power, edge, set(range(DC_BINS + 1)) | set(_lobe(tone, edge)))


def harmonic_dbc(result, order):
    """A harmonic against the tone in dBc, and whether it is only a bound.

    A harmonic that does not stand above the noise in its lobe is given as
    that noise, an upper bound. None for a harmonic outside the band.
    """
    value = result["harmonics"].get(order)
    if value is None:
        return None, False
    floor = result["floors"][order]
    bound = value < floor
    return 10.0 * math.log10(max(value, floor) / result["signal"]), bound
