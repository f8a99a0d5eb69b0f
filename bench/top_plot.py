#!/usr/bin/env python3
"""Plot the top bench's waveforms: the 27 C search, the settling at the corner, the IF tone."""
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt


def load(path, columns):
    """wrdata writes a time and a value column for every vector."""
    if not path.is_file():
        sys.exit(f"top_plot: missing {path}; run the top bench first")
    try:
        data = np.loadtxt(path)
    except ValueError:
        sys.exit(f"top_plot: garbled {path}")
    if data.ndim != 2 or data.shape[1] != 2 * columns or data.shape[0] < 100:
        sys.exit(f"top_plot: {path} does not hold {columns} vectors")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def code_from_bits(bits, supply):
    return sum((bit > supply / 2).astype(int) << k for k, bit in enumerate(bits))


def main(folder, image, supply):
    folder = Path(folder)
    time, (vlna, cmp, *rest) = load(folder / "search_waves.txt", 9)
    code = code_from_bits(rest[:5], supply)
    settle_time, (settle_vlna, lop, lon) = load(folder / "settle_waves.txt", 3)
    rf_time, (rf_vlna, ifp, ifn, rfin) = load(folder / "rf_waves.txt", 4)

    fig, axes = plt.subplots(3, 1, figsize=(8, 8))
    axis = axes[0]
    axis.step(time * 1e6, code, where="post", color="tab:blue")
    axis.set_ylabel("code", color="tab:blue")
    axis.set_xlabel("time (us)")
    axis.set_title("trim_sar's search at 27 C")
    twin = axis.twinx()
    twin.plot(time * 1e6, vlna, color="tab:red")
    twin.plot(time * 1e6, cmp * 0.1 + 0.6, color="tab:gray", linewidth=0.8)
    twin.set_ylabel("VLNA (V), CMP (scaled, grey)", color="tab:red")

    axis = axes[1]
    axis.plot(settle_time * 1e6, settle_vlna, label="VLNA")
    axis.plot(settle_time * 1e6, lop, label="switch gate bias (glop)")
    axis.set_xlabel("time after start (us)")
    axis.set_ylabel("V")
    axis.set_title("mission mode with the fused code: enable at 0.1 us")
    axis.legend(fontsize=8)

    axis = axes[2]
    intermediate = (ifp - ifn) * 1e3
    axis.plot(rf_time * 1e9, intermediate, linewidth=0.4, color="tab:blue", alpha=0.5, label="as simulated")
    # mean over one LO period on an even grid, which leaves the IF tone
    grid = np.arange(rf_time[0], rf_time[-1], 8e-12)
    even = np.interp(grid, rf_time, intermediate)
    width = int(round(1 / 2.43e9 / 8e-12))
    smooth = np.convolve(even, np.ones(width) / width, mode="same")
    axis.plot(grid * 1e9, smooth, color="tab:red", label="mean over one LO period")
    axis.legend(fontsize=8, loc="lower left")
    axis.set_xlabel("time after the restart from the LO-on state (ns)")
    axis.set_ylabel("IFP - IFN (mV)")
    axis.set_title("RF at -60 dBm and LO at 0 dBm: the 10 MHz IF, window 50 to 150 ns")
    axis.axvspan(50, 150, color="tab:green", alpha=0.1)
    twin = axis.twinx()
    rail = np.convolve(np.interp(grid, rf_time, rf_vlna), np.ones(width) / width, mode="same")
    twin.plot(grid[width:-width] * 1e9, rail[width:-width], color="tab:gray", linewidth=0.8)
    twin.set_ylabel("VLNA (V, grey)")

    fig.tight_layout()
    fig.savefig(image, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: top_plot.py RUN_FOLDER IMAGE SUPPLY_VOLTS")
    main(sys.argv[1], sys.argv[2], float(sys.argv[3]))
