#!/usr/bin/env python3
# =============================================================================
# model_sndr.py  model SNDR at -6 dBFS, untrimmed and trimmed
# =============================================================================

import os
import resource
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from hokanmash import blocks, spice  # noqa: E402
from hokanmash.cancel import POLE_SCALE, cancel  # noqa: E402
from hokanmash.modulator import run, sine  # noqa: E402
from hokanmash.spectrum import sndr_db  # noqa: E402
from hokanmash.trim import CODES, MIN_CYCLES, read_capture, trim, write_capture  # noqa: E402

# A tester's tone is never locked to the capture, so the tone lies off the
# bin grid (19.96 kHz).
TONE_BIN   = 523.37
MODEL_SEED = 64
LEVELS_DBFS = (-60, -50, -40, -30, -20, -12, -6, -3, -1)


def main():
    corner = spice.Corner()

    # Block fits and noise at this corner
    fits = blocks.fit_blocks(corner)
    blocks.print_fits(fits)
    figures, noise1, noise2 = blocks.noise_estimate(corner)
    print(f"noise1_uv = {noise1 * 1e6:.2f}")
    print(f"noise2_uv = {noise2 * 1e6:.2f}")
    stage1 = fits["stage1"].stage.__class__(**{**vars(fits["stage1"].stage), "noise": noise1})
    stage2 = fits["stage2"].stage.__class__(**{**vars(fits["stage2"].stage), "noise": noise2})

    # Model record, -6 dBFS tone
    x = sine(MIN_CYCLES, TONE_BIN, corner.vref / 2)
    result = run(x, stage1, stage2, corner.vref, seed=MODEL_SEED)

    # Trim from the capture file, as on a part
    capture = corner.folder / "trim_capture.txt"
    write_capture(capture, result["d1"], result["d2"])
    code, _ = trim(*read_capture(capture))

    sndr = {each: sndr_db(cancel(result["d1"], result["d2"], each) / POLE_SCALE)
            for each in CODES}
    for each in CODES:
        print(f"sndr_code_{each}_db = {sndr[each]:.3f}")
    print(f"code = {code}")
    print(f"sndr_untrim_db = {sndr[0]:.3f}")
    print(f"sndr_trim_db = {sndr[code]:.3f}")

    # Input level sweep at the chosen code
    for level in LEVELS_DBFS:
        amplitude = corner.vref * 10 ** (level / 20)
        record = run(sine(MIN_CYCLES, TONE_BIN, amplitude), stage1, stage2, corner.vref,
                     seed=MODEL_SEED)
        value = sndr_db(cancel(record["d1"], record["d2"], code) / POLE_SCALE)
        print(f"sndr_m{abs(level)}dbfs_db = {value:.3f}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"bench_cpu_s = {sum(usage.ru_utime + usage.ru_stime for usage in used):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, ValueError) as error:
        print(f"model_sndr: {error}", file=sys.stderr)
        sys.exit(1)
