#!/usr/bin/env python3
# =============================================================================
# sine_plot.py  spectrum of the transistor sine records
# =============================================================================

import argparse
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))

from hokanmash.cancel import POLE_SCALE, cancel  # noqa: E402
from hokanmash.plots import save_figure, spectrum_axes  # noqa: E402
from hokanmash.spectrum import spectrum_dbfs  # noqa: E402
from hokanmash.trim import read_capture  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spectrum of the make sine records at code 0")
    parser.add_argument("png")
    parser.add_argument("runs", nargs="+", help="CORNER=FOLDER with the bits.txt of a run")
    arguments = parser.parse_args(argv)

    figure, axes = spectrum_axes("Whole modulator on transistors, -6 dBFS, 4096 cycles, code 0")
    for run in arguments.runs:
        corner, _, folder = run.partition("=")
        try:
            d1, d2 = read_capture(os.path.join(folder, "bits.txt"))
        except ValueError as error:
            print(f"sine_plot: {error}", file=sys.stderr)
            return 1
        frequency, level = spectrum_dbfs(cancel(d1, d2, 0) / POLE_SCALE)
        axes.semilogx(frequency[1:], level[1:], linewidth=0.8, label=corner)
    axes.legend(loc="lower right")
    save_figure(figure, arguments.png, "bench/sine_plot.py, from the records of make sine")
    return 0


if __name__ == "__main__":
    sys.exit(main())
