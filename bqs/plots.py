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
