# =============================================================================
# plots.py: tuning curves and lock transient for the datasheet
# =============================================================================

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from rxpll import lock, spice

BUILD = spice.ROOT / "build"
PLOTS = spice.ROOT / "doc" / "plots"


def tuning_curves(path, out):
    table = np.genfromtxt(path, delimiter=",", names=True)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for band in np.unique(table["band"]):
        rows = table[table["band"] == band]
        order = np.argsort(rows["tune_v"])
        axes.plot(rows["tune_v"][order], rows["frequency_hz"][order] / 1e9, color="tab:blue", linewidth=0.8)
    axes.axhspan(3.25, 4.75, color="tab:green", alpha=0.1)
    axes.set_xlabel("differential tune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title("Ring tuning curves, 32 bands, tt (schematic)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def lock_transient(folder, out):
    errors = np.loadtxt(folder / "errors.txt") * 1e12
    model = folder / "model_errors.txt"
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    axes.plot(np.arange(len(errors)), errors, "o-", markersize=3, label="transistors (schematic)")
    if model.is_file():
        axes.plot(np.arange(len(errors)), np.loadtxt(model) * 1e12, "--", label="model")
    axes.axvspan(len(errors) - lock.WINDOW - 0.5, len(errors) - 0.5, color="tab:green", alpha=0.1)
    axes.set_xlabel("reference cycle after release")
    axes.set_ylabel("fb minus ref (ps)")
    axes.set_title(f"Lock run at N = 16, tt, released {errors[0]:.1f} ps off lock")
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    PLOTS.mkdir(parents=True, exist_ok=True)
    curves = BUILD / "ring" / "tt" / "curves.csv"
    errors = BUILD / "lock" / "lock"
    missing = [str(path) for path in (curves, errors / "errors.txt") if not path.is_file()]
    if missing:
        print(f"plots: run the ring and lock benches first; missing {', '.join(missing)}", file=sys.stderr)
        return 1
    tuning_curves(curves, PLOTS / "tuning_curves.png")
    lock_transient(errors, PLOTS / "lock_transient.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
