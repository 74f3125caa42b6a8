# =============================================================================
# plots.py: tuning curves, lock transient and phase noise plots
# =============================================================================

import argparse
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
    bands = np.unique(table["band"])
    for band in bands:
        rows = table[table["band"] == band]
        order = np.argsort(rows["tune_v"])
        axes.plot(rows["tune_v"][order], rows["frequency_hz"][order] / 1e9, color="tab:blue", linewidth=0.8)
    axes.axhspan(3.25, 4.75, color="tab:green", alpha=0.1)
    axes.set_xlabel("differential tune (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Ring tuning curves, {len(bands)} of 32 bands, tt (schematic)")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def run_values(folder):
    values = {}
    for line in (folder / "figures.txt").read_text().splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = value.strip()
    return values


def lock_transient(folder, out):
    errors = np.loadtxt(folder / "errors.txt", ndmin=1) * 1e12
    model = np.loadtxt(folder / "model_errors.txt", ndmin=1) * 1e12
    values = run_values(folder)
    if len(errors) < lock.WINDOW + 1 or model.shape != errors.shape:
        raise ValueError(f"{folder}: the transistor and model errors do not cover the same cycles")
    cycles = np.arange(len(errors))
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    axes.plot(cycles, errors, "o-", markersize=3, label="transistors (schematic)")
    axes.plot(cycles, model, "--", label="sampled model, same start")
    axes.axvspan(len(errors) - lock.WINDOW - 0.5, len(errors) - 0.5, color="tab:green", alpha=0.1)
    axes.set_xlabel("reference cycle after release")
    axes.set_ylabel("fb minus ref (ps)")
    axes.set_title(f"Lock run at N = 16, {values['corner']}, {values['step_cap_ps']} ps step, "
                   f"released {errors[0]:.1f} ps off lock", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def phase_noise(path, out):
    """Output phase noise by source from a blocks bench's budget.csv (rxpll.noise.write_table)."""
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# commit"):
        raise ValueError(f"{path}: no run line")
    run = lines[0][2:].split(";")[0]
    table = np.genfromtxt(path, delimiter=",", names=True, skip_header=1)
    names = [name for name in table.dtype.names if name != "offset_hz"]
    figure, axes = plt.subplots(figsize=(6, 4), dpi=80)
    for name in names:
        style = dict(color="black", linewidth=1.4, linestyle="--") if name == "total" else dict(linewidth=0.9)
        axes.semilogx(table["offset_hz"], table[name], label=name, **style)
    axes.set_ylim(max(table["total"].min() - 60, -200), table["total"].max() + 10)
    axes.set_xlabel("offset from 4 GHz (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Closed-loop phase noise by source\n{run}", fontsize=8)
    axes.text(0.01, 0.01, "Estimate from simulated sensitivities and BSIM-CMG default noise parameters\n"
              "(schematic + model; the ASAP7 cards carry none). Made by rxpll/plots.py (make noise-plot).",
              transform=axes.transAxes, fontsize=6, va="bottom")
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=6, ncol=2, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from the ring, lock and blocks run folders")
    parser.add_argument("--ring", type=Path, default=BUILD / "ring" / "tt" / "curves.csv")
    parser.add_argument("--lock", type=Path, default=BUILD / "lock" / "lock")
    parser.add_argument("--noise", type=Path, help="budget.csv of a blocks bench at tt: plot the phase noise alone")
    args = parser.parse_args(argv)
    if args.noise:
        if not args.noise.is_file():
            print(f"plots: run the blocks bench at tt first; missing {args.noise}", file=sys.stderr)
            return 1
        PLOTS.mkdir(parents=True, exist_ok=True)
        phase_noise(args.noise, PLOTS / "phase_noise.png")
        return 0
    needed = (args.ring, args.lock / "errors.txt", args.lock / "model_errors.txt", args.lock / "figures.txt")
    missing = [str(path) for path in needed if not path.is_file()]
    if missing:
        print(f"plots: run the ring and lock benches first; missing {', '.join(missing)}", file=sys.stderr)
        return 1
    PLOTS.mkdir(parents=True, exist_ok=True)
    tuning_curves(args.ring, PLOTS / "tuning_curves.png")
    lock_transient(args.lock, PLOTS / "lock_transient.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
