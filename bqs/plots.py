from pathlib import Path

import numpy as np
from matplotlib.figure import Figure


def lock_transient(cycles, phase_error_ps, vtune, path):
    """Phase error and vtune against reference cycle, two stacked panels in one PNG."""
    cycles = np.asarray(cycles)
    phase_error_ps = np.asarray(phase_error_ps, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    if not cycles.size or cycles.shape != phase_error_ps.shape or cycles.shape != vtune.shape:
        raise ValueError("cycles, phase error and vtune must be non-empty and of equal length")

    figure = Figure(figsize=(6, 4), dpi=100)
    upper, lower = figure.subplots(2, 1, sharex=True)
    upper.plot(cycles, phase_error_ps, marker=".")
    upper.set_ylabel("phase error (ps)")
    upper.grid(True, alpha=0.3)
    lower.plot(cycles, vtune, marker=".")
    lower.set_ylabel("vtune (V)")
    lower.set_xlabel("reference cycle")
    lower.grid(True, alpha=0.3)
    figure.tight_layout()

    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png")
    return path


def tuning_curves(tables, path):
    """Frequency against vtune of every band, one panel a corner, from (corner, band table) pairs."""
    from bqs import presets
    figure = Figure(figsize=(3.2 * len(tables), 3.4), dpi=100)
    axes = np.atleast_1d(figure.subplots(1, len(tables), sharey=True))
    for axis, (corner, table) in zip(axes, tables):
        for band, (vtune, frequency) in sorted(presets.read_table(table).items()):
            axis.plot(vtune, frequency / 1e9, marker=".", label=f"band {band}")
        axis.axhspan(2.925, 3.075, color="0.85")
        axis.set_title(f"{corner}, schematic")
        axis.set_xlabel("vtune (V)")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("f (GHz)")
    axes[-1].legend(fontsize=6)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png")
    return path
