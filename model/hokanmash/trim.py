# ============================================================================
# trim.py  least-noise search of the cancellation pole code
# ============================================================================

import argparse
import sys
from pathlib import Path

import numpy as np

from .cancel import POLE_SCALE, cancel
from .spectrum import analyse, inband_noise

MIN_CYCLES = 262144
CODES      = range(16)

# A capture whose tone is weaker than this, or stands less than this far
# above its in-band noise (a dead stage, a missing tone), gives no code.
MIN_TONE_DBFS = -20.0
MIN_TONE_DB   = 20.0


# ----------------------------------------------------------------------------
# Captures of d1 and d2
# ----------------------------------------------------------------------------

def write_capture(path, d1, d2):
    """Two columns of bits under the header 'd1 d2', one row a cycle."""
    d1 = np.asarray(d1, dtype=np.int64)
    d2 = np.asarray(d2, dtype=np.int64)
    if d1.shape != d2.shape or d1.ndim != 1:
        raise ValueError("d1 and d2 must be sequences of equal length")
    lines = ["d1 d2"] + [f"{a} {b}" for a, b in zip(d1.tolist(), d2.tolist())]
    Path(path).write_text("\n".join(lines) + "\n")


def read_capture(path):
    """d1 and d2 from a capture file. A garbled row is refused by number."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such capture")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["d1", "d2"]:
        raise ValueError(f"{path}: the first line must be the header 'd1 d2'")
    rows = lines[1:]
    bits = np.empty((len(rows), 2), dtype=np.int64)
    for index, line in enumerate(rows):
        fields = line.split()
        if len(fields) != 2 or any(field not in ("0", "1") for field in fields):
            raise ValueError(f"{path}:{index + 2}: expected two bits, got {line!r}")
        bits[index] = (int(fields[0]), int(fields[1]))
    return bits[:, 0], bits[:, 1]


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def check_capture(d1, d2, min_cycles=MIN_CYCLES):
    d1 = np.asarray(d1)
    d2 = np.asarray(d2)
    if d1.ndim != 1 or d2.ndim != 1:
        raise ValueError("d1 and d2 must be one-dimensional")
    if len(d1) != len(d2):
        raise ValueError(f"d1 and d2 differ in length ({len(d1)} and {len(d2)} cycles)")
    if len(d1) < min_cycles:
        raise ValueError(f"the capture holds {len(d1)} cycles, the trim needs "
                         f"at least {min_cycles}")
    return d1, d2


def noise_by_code(d1, d2, codes=CODES, min_cycles=MIN_CYCLES):
    """In-band noise of the cancelled output, in full scale squared, a code."""
    d1, d2 = check_capture(d1, d2, min_cycles)
    # The band divides the record only for a multiple of 128 cycles, so the
    # oldest cycles beyond one are left out.
    usable = len(d1) - len(d1) % 128
    reference = cancel(d1, d2, 0)[-usable:] / POLE_SCALE
    if np.ptp(reference) == 0:
        raise ValueError("the cancelled output is constant, so the capture holds no tone")
    tone = analyse(reference, harmonics=())
    if 10 * np.log10(2 * tone["signal"]) < MIN_TONE_DBFS:
        raise ValueError(f"the capture's tone lies below {MIN_TONE_DBFS:g} dBFS")
    if 10 * np.log10(tone["signal"] / tone["noise"]) < MIN_TONE_DB:
        raise ValueError(f"the capture's tone stands less than {MIN_TONE_DB:g} dB "
                         f"above its in-band noise")

    # The tone's frequency does not move with the code
    return {int(code): inband_noise(cancel(d1, d2, code)[-usable:] / POLE_SCALE,
                                    frequency=tone["tone_bin"])
            for code in codes}


def least_noise_code(noise):
    """The code of least noise. Equal noise goes to the lower code."""
    if not noise:
        raise ValueError("no codes to choose from")
    return min(noise, key=lambda code: (noise[code], code))


def trim(d1, d2, codes=CODES, min_cycles=MIN_CYCLES):
    """Chosen code and the noise of every code tried."""
    noise = noise_by_code(d1, d2, codes, min_cycles)
    return least_noise_code(noise), noise


def main(argv=None):
    parser = argparse.ArgumentParser(description="Least-noise trim code from a d1/d2 capture")
    parser.add_argument("capture", help="file with the header 'd1 d2' and one row of bits a cycle")
    arguments = parser.parse_args(argv)
    try:
        code, noise = trim(*read_capture(arguments.capture))
    except ValueError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for each in sorted(noise):
        print(f"noise_code_{each} = {noise[each]:.6e}")
    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
