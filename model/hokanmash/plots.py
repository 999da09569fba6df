# ============================================================================
# plots.py  figure style of the datasheet plots
# ============================================================================

import matplotlib

matplotlib.use("Agg")

import matplotlib.pyplot as pyplot  # noqa: E402

from .spectrum import CLOCK_HZ, OSR  # noqa: E402

SIZE_IN = (6.0, 3.4)
DPI     = 90


def new_axes(title, xlabel, ylabel):
    figure, axes = pyplot.subplots(figsize=SIZE_IN, dpi=DPI)
    axes.set_title(title, fontsize=9)
    axes.set_xlabel(xlabel, fontsize=8)
    axes.set_ylabel(ylabel, fontsize=8)
    axes.tick_params(labelsize=7)
    axes.grid(True, linewidth=0.3)
    return figure, axes


def spectrum_axes(title):
    figure, axes = new_axes(title, "Frequency (Hz)", "Power a bin (dBFS, Hann)")
    axes.axvline(CLOCK_HZ / (2 * OSR), color="grey", linewidth=0.8, linestyle="--")
    axes.set_ylim(-160, 0)
    return figure, axes


def save_figure(figure, path, generator):
    """A small PNG that names its generator in its metadata."""
    figure.tight_layout()
    figure.savefig(path, dpi=DPI, metadata={"Software": generator})
    pyplot.close(figure)
