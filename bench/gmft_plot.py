#!/usr/bin/env python3
"""Plot gm*fT/ID of sg13_lv MOS and tabulate the unit inverter's trim span against L."""
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

LENGTHS = ["13", "18", "20", "25", "30"]
VLNA_MID = 0.864          # code 15.5, the centre of the trim range
CODE0, STEP = 0.740, 0.008


def load(path):
    if not path.is_file():
        sys.exit(f"gmft_plot: missing sweep output {path}")
    try:
        data = np.loadtxt(path, skiprows=1)
    except ValueError:
        sys.exit(f"gmft_plot: garbled sweep output {path}")
    if data.ndim != 2 or data.shape[0] < 10:
        sys.exit(f"gmft_plot: garbled sweep output {path}")
    return data


def figure_of_merit(path):
    data = load(path)
    current, gm, cgate = data[:, 1], data[:, 2], data[:, 3]
    ft = gm / (2 * np.pi * cgate)
    return current, gm, ft


def rail_for_current(rail, current, target):
    if not current[0] < target < current[-1]:
        return float("nan")
    return float(np.interp(target, current, rail))


def main(folder, image):
    folder = Path(folder)
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for axis, device in zip(axes, ["nmos", "pmos"]):
        for length in LENGTHS:
            current, gm, ft = figure_of_merit(folder / f"tt_{device}_l{length}.txt")
            keep = current > 1e-8
            axis.semilogx(current[keep] * 1e6, (gm * ft / current)[keep] / 1e9, label=f"L = 0.{length} um")
        axis.set_title(f"sg13_lv_{device}, VDS 0.43 V, tt 27 C", fontsize=10)
        axis.set_xlabel("ID / W (uA/um)")
        axis.grid(True, which="both", alpha=0.3)
    axes[0].set_ylabel("gm fT / ID (GHz/V)")
    axes[1].legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(image, dpi=90)

    inverter = {corner: load(folder / f"{corner}_inverter.txt") for corner in ["tt", "ss", "ff"]}
    print("| L (um) | unit inverter current at 0.864 V, tt (uA per um of NMOS) | VLNA for it at ss | at ff | code at ss | code at ff | NMOS fT there (GHz) | PMOS fT there (GHz) |")
    print("|---|---|---|---|---|---|---|---|")
    for column, length in enumerate(LENGTHS, start=1):
        rail = inverter["tt"][:, 0]
        target = float(np.interp(VLNA_MID, rail, inverter["tt"][:, column]))
        slow = rail_for_current(inverter["ss"][:, 0], inverter["ss"][:, column], target)
        fast = rail_for_current(inverter["ff"][:, 0], inverter["ff"][:, column], target)
        fts = []
        for device, width in [("nmos", 1.0), ("pmos", 2.0)]:
            current, gm, ft = figure_of_merit(folder / f"tt_{device}_l{length}.txt")
            fts.append(float(np.interp(target / width, current, ft)) / 1e9)
        print(f"| 0.{length} | {target * 1e6:.2f} | {slow:.3f} | {fast:.3f} | "
              f"{(slow - CODE0) / STEP:.1f} | {(fast - CODE0) / STEP:.1f} | {fts[0]:.1f} | {fts[1]:.1f} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: gmft_plot.py SWEEP_FOLDER IMAGE")
    main(sys.argv[1], sys.argv[2])
