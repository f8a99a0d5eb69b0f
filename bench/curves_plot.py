#!/usr/bin/env python3
"""Draw the datasheet's curves from a run of signoff/curves/curves.toml."""
import argparse
import re
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import twotone  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:purple", "ff_hot": "tab:red"}
BAND_GHZ = (2.40, 2.48)
LO_LEVELS = [-6, -3, 0, 3, 6]
GAIN_TEMPERATURES = [0, 27, 50]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def fail(message):
    sys.exit(f"curves_plot: {message}")


def read_text(path):
    path = Path(path)
    if not path.is_file():
        fail(f"missing {path}; run make curves first")
    return path.read_text(errors="replace")


def read_log(path):
    """An ngspice log, refused when the deck stopped on an error."""
    text = read_text(path)
    if re.search(r"^\s*error\b", text, re.IGNORECASE | re.MULTILINE):
        fail(f"{path} reports an error, so its run is void")
    return text


# ngspice logs

def printed_value(path, name):
    """The last value that the log prints as 'name = number'."""
    values = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", read_log(path), re.MULTILINE)
    if not values:
        fail(f"{path} prints no {name}")
    return float(values[-1])


def tagged_lines(path, prefix, keys):
    """Rows of the lines that start with prefix, one column for each 'key value' pair, in the
    log's order."""
    rows = []
    for line in read_log(path).splitlines():
        if not line.startswith(prefix + " "):
            continue
        words = line.split()
        row = []
        for key in keys:
            if key not in words[:-1]:
                fail(f"{path}: '{line.strip()}' has no {key}")
            text = words[words.index(key) + 1]
            if not re.fullmatch(NUMBER, text):
                fail(f"{path}: {key} is '{text}' in '{line.strip()}'")
            row.append(float(text))
        rows.append(row)
    if not rows:
        fail(f"{path} has no '{prefix}' lines")
    return np.array(rows)


def load_table(path, columns, least_rows):
    """A whitespace or comma separated table; '#' starts a comment, and one header line of
    words may lead."""
    lines = [line.split("#")[0].replace(",", " ").split() for line in read_text(path).splitlines()]
    lines = [words for words in lines if words]
    if lines and not any(re.fullmatch(NUMBER, word) for word in lines[0]):
        lines = lines[1:]
    rows = []
    for words in lines:
        if len(words) != columns or not all(re.fullmatch(NUMBER, word) for word in words):
            fail(f"{path}: expected {columns} numbers a line, read '{' '.join(words)}'")
        rows.append([float(word) for word in words])
    if len(rows) < least_rows:
        fail(f"{path} holds {len(rows)} rows, fewer than {least_rows}")
    return np.array(rows)


# figures

def worst_in_band(frequency, s11_db, low, high):
    """Greatest S11 inside [low, high], and where."""
    inside = (frequency >= low) & (frequency <= high)
    if not inside.any():
        fail(f"no point from {low} to {high}")
    index = np.flatnonzero(inside)[np.argmax(s11_db[inside])]
    return float(s11_db[index]), float(frequency[index])


def span(values, where):
    """Least and greatest value, each with where it is."""
    values = np.asarray(values, dtype=float)
    least, greatest = int(np.argmin(values)), int(np.argmax(values))
    return (float(values[least]), where[least]), (float(values[greatest]), where[greatest])


def spread_from_reference(levels, gains, reference=0.0):
    """Largest distance of the gain from its value at the reference level, and its level."""
    levels, gains = np.asarray(levels, dtype=float), np.asarray(gains, dtype=float)
    at_reference = np.flatnonzero(np.isclose(levels, reference))
    if at_reference.size != 1:
        fail(f"the sweep has no single point at {reference} dBm")
    distance = np.abs(gains - gains[at_reference[0]])
    index = int(np.argmax(distance))
    return float(distance[index]), float(levels[index])


def intercept(table, points=2):
    """Input IP3 from the lowest rows of a two-tone table (input, fundamental, third order,
    all in dBm): lines of slope 1 and 3 through those rows meet at IIP3. Returns IIP3 and
    OIP3. The rows must be small-signal, which their own slopes show."""
    table = table[np.argsort(table[:, 0])]
    if len(table) < points:
        fail(f"a two-tone table needs {points} rows")
    power, fundamental, third = table[:points, 0], table[:points, 1], table[:points, 2]
    if np.ptp(power) <= 0:
        fail("the two-tone table's lowest rows share one input power")
    slope_fundamental = np.polyfit(power, fundamental, 1)[0]
    slope_third = np.polyfit(power, third, 1)[0]
    if abs(slope_fundamental - 1) > 0.2 or abs(slope_third - 3) > 0.5:
        fail(f"the lowest rows are not small-signal (slopes {slope_fundamental:.2f} and "
             f"{slope_third:.2f}, against 1 and 3)")
    gain = np.mean(fundamental - power)
    third_offset = np.mean(third - 3 * power)
    iip3 = (gain - third_offset) / 2
    return float(iip3), float(iip3 + gain)


# readers of the run folder

def expect(found, wanted, what):
    if sorted(round(value, 1) for value in found) != sorted(float(value) for value in wanted):
        fail(f"{what} has points at {sorted(found)}, expected {wanted}")


def lo_sweep(run):
    """Rows of LO level, gain, pair current and the switches' peak VGS and VGD."""
    rows = tagged_lines(Path(run) / "spec/curve_lolevel/tt/run.log", "curve",
                        ["lo_dbm", "cg_db", "i_pair_ua", "vgs_peak_v", "vgd_peak_v"])
    expect(rows[:, 0], LO_LEVELS, "the LO sweep")
    return rows[np.argsort(rows[:, 0])]


def temperature_sweep(run):
    """Rows of temperature, gain and supply current, one run at each temperature."""
    rows = []
    for temperature in GAIN_TEMPERATURES:
        log = Path(run) / f"spec/curve_temp/tt_temp_{temperature}/run.log"
        run_temp = printed_value(log, "run_temp")
        if abs(run_temp - temperature) > 0.1:
            fail(f"{log} ran at {run_temp} C, not {temperature} C")
        rows.append([run_temp, printed_value(log, "cg_db"), printed_value(log, "supply_ua")])
    return np.array(rows)


def s11_sweep(run, corner):
    """Frequency in GHz and S11 in dB."""
    table = load_table(Path(run) / f"spec/curve_match/{corner}/s11.txt", 2, 20)
    return table[:, 0] / 1e9, table[:, 1]


def current_sweep(run, corner):
    """Trimmed and untrimmed rows of code, temperature and LNA current."""
    log = Path(run) / f"spec/curve_trim/{corner}/run.log"
    keys = ["code", "temp", "current_ua"]
    sweeps = tagged_lines(log, "curve trimmed", keys), tagged_lines(log, "curve untrimmed", keys)
    for rows in sweeps:
        if not all(np.isclose(rows[:, 1], edge).sum() == 1 for edge in (0, 27, 50)):
            fail(f"{log} lacks a point at 0, 27 or 50 C")
    return sweeps


# plots

def small_figure():
    fig, axis = plt.subplots(figsize=(5.2, 3.4))
    axis.grid(True, alpha=0.3)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path, dpi=90)
    plt.close(fig)


def plot_gain(lo, temperature, path):
    fig, axes = plt.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    axis = axes[0]
    axis.axvspan(-3, 3, color="tab:green", alpha=0.1, label="specified LO range")
    axis.plot(lo[:, 0], lo[:, 1], "o-", color="tab:blue")
    axis.set_xlabel("LO level per pin (dBm)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("tt, 27 C, RF -60 dBm", fontsize=10)
    axis.legend(fontsize=8, loc="lower right")
    axis = axes[1]
    axis.plot(temperature[:, 0], temperature[:, 1], "o-", color="tab:blue")
    axis.set_xlabel("temperature (C)")
    axis.set_title("tt, LO 0 dBm, code found at 27 C", fontsize=10)
    for axis in axes:
        axis.axhline(20, color="gray", linestyle="--", linewidth=0.8)
        axis.grid(True, alpha=0.3)
    top = max(lo[:, 1].max(), temperature[:, 1].max())
    axes[0].set_ylim(19, top + 1)
    save(fig, path)


def plot_s11(sweeps, path):
    fig, axis = small_figure()
    axis.axvspan(*BAND_GHZ, color="tab:green", alpha=0.15)
    for corner, (frequency, s11_db) in sweeps.items():
        axis.plot(frequency, s11_db, color=COLOURS[corner], label=corner)
    axis.axhline(-7, color="gray", linestyle="--", linewidth=0.8)
    axis.axhline(-10, color="gray", linestyle=":", linewidth=0.8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("S11 (dB)")
    axis.set_title("input match at RFIN, LO held at its running bias", fontsize=10)
    axis.legend(fontsize=8)
    save(fig, path)


def plot_current(sweeps, path):
    fig, axis = plt.subplots(figsize=(6.6, 3.4))
    axis.grid(True, alpha=0.3)
    for corner, (trimmed, untrimmed) in sweeps.items():
        code = int(trimmed[0, 0])
        axis.plot(trimmed[:, 1], trimmed[:, 2], "-", color=COLOURS[corner], label=f"{corner}, code {code}")
        axis.plot(untrimmed[:, 1], untrimmed[:, 2], "--", color=COLOURS[corner], label=f"{corner}, code 16")
    axis.plot([27, 27], [120, 180], color="black", linewidth=3, alpha=0.4)
    for edge in (0, 50):
        axis.plot([edge, edge], [85, 250], color="black", linewidth=3, alpha=0.4)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("LNA current (uA)")
    axis.set_title("trimmed at 27 C (solid) and untrimmed (dashed)", fontsize=10)
    axis.legend(fontsize=7, loc="center left", bbox_to_anchor=(1.02, 0.5))
    save(fig, path)


def transistor_twotone(path, corner="tt"):
    """The levels of one corner of the transistors' two-tone record, and their intercepts."""
    try:
        record = twotone.read_record(path)
        if corner not in record:
            fail(f"{path} has no rows for {corner}")
        levels = np.array(sorted(record[corner]["levels"]))
        return levels, twotone.intercepts(levels.tolist())
    except twotone.TwoToneError as error:
        fail(str(error))


def plot_twotone(table, iip3, oip3, path, transistor=None):
    table = table[np.argsort(table[:, 0])]
    fig, axis = small_figure()
    model_style = {"color": "gray", "markerfacecolor": "none", "linestyle": "none"}
    axis.plot(table[:, 0], table[:, 1], "o", label="model, IF tone", **model_style)
    axis.plot(table[:, 0], table[:, 2], "s", label=f"model, mean product (IIP3 {iip3:.1f})", **model_style)
    reach = np.array([table[0, 0], iip3 + 3])
    axis.plot(reach, oip3 + (reach - iip3), color="gray", linewidth=0.8)
    axis.plot(reach, oip3 + 3 * (reach - iip3), color="gray", linewidth=0.8)
    axis.plot([iip3], [oip3], "+", color="gray", markersize=10)
    if transistor is not None:
        levels, found = transistor
        power, gain = levels[:, 0], found["gain_db"]
        axis.plot(power, (levels[:, 1] + levels[:, 2]) / 2, "o", color="tab:blue",
                  label="transistors, IF tones")
        for key, column, marker, colour in [("lower", 3, "v", "tab:red"), ("upper", 4, "^", "tab:orange")]:
            axis.plot(power, levels[:, column], marker, color=colour,
                      label=f"transistors, {key} product (IIP3 {found[key]:.1f})")
            reach = np.array([power.min(), found[key] + 3])
            axis.plot(reach, 3 * reach + gain - 2 * found[key], color=colour, linewidth=0.8, linestyle="--")
        reach = np.array([power.min(), max(found["lower"], found["upper"]) + 3])
        axis.plot(reach, reach + gain, color="tab:blue", linewidth=0.8)
        axis.plot([found["mean"]], [found["mean"] + gain], "k+", markersize=10)
        axis.annotate(f"mean {found['mean']:.1f} dBm", (found["mean"], found["mean"] + gain),
                      textcoords="offset points", xytext=(-75, 6), fontsize=7)
        axis.set_title("two tones at tt: transistors and real-number model", fontsize=10)
    else:
        axis.annotate(f"IIP3 {iip3:.1f} dBm", (iip3, oip3), textcoords="offset points",
                      xytext=(-70, 8), fontsize=8)
        axis.set_title("two tones, real-number model", fontsize=10)
    axis.set_xlabel("input power per tone (dBm)")
    axis.set_ylabel("output power (dBm)")
    axis.legend(fontsize=6, loc="lower right")
    save(fig, path)


# summary

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="the --out folder of the curves run")
    parser.add_argument("images", help="folder for the PNGs")
    parser.add_argument("--twotone", help="the model bench's twotone.txt; draws only the IIP3 curve")
    parser.add_argument("--transistor", help="the transistors' two-tone record (make twotone), "
                        "drawn at tt beside the model's")
    options = parser.parse_args(argv)
    images = Path(options.images)
    images.mkdir(parents=True, exist_ok=True)

    if options.transistor and not options.twotone:
        fail("--transistor goes with --twotone")
    if options.twotone:
        table = load_table(options.twotone, 3, 3)
        iip3, oip3 = intercept(table)
        transistor = transistor_twotone(options.transistor) if options.transistor else None
        plot_twotone(table, iip3, oip3, images / "curve_iip3.png", transistor)
        print(f"| model two-tone | IIP3 {iip3:.2f} dBm, OIP3 {oip3:.2f} dBm |")
        if transistor is not None:
            found = transistor[1]
            print(f"| transistor two-tone, tt | IIP3 lower {found['lower']:.2f} dBm, upper "
                  f"{found['upper']:.2f} dBm, mean {found['mean']:.2f} dBm; model less mean "
                  f"{iip3 - found['mean']:+.2f} dB |")
        return

    lo = lo_sweep(options.run)
    temperature = temperature_sweep(options.run)
    s11 = {corner: s11_sweep(options.run, corner) for corner in CORNERS}
    current = {corner: current_sweep(options.run, corner) for corner in CORNERS}

    plot_gain(lo, temperature, images / "curve_gain.png")
    plot_s11(s11, images / "curve_s11.png")
    plot_current(current, images / "curve_lna_current.png")

    print("| curve | figure |")
    print("|---|---|")
    distance, level = spread_from_reference(lo[:, 0], lo[:, 1])
    for row in lo:
        print(f"| gain against LO, tt | {row[0]:+.0f} dBm: {row[1]:.2f} dB, pair {row[2]:.1f} uA, "
              f"VGS peak {row[3]:.3f} V, VGD peak {row[4]:.3f} V |")
    print(f"| gain against LO, tt | largest distance from 0 dBm {distance:.2f} dB at {level:+.0f} dBm |")
    for row in temperature:
        print(f"| gain against temperature, tt | {row[0]:.0f} C: {row[1]:.2f} dB, {row[2]:.1f} uA from VDD |")
    for corner, (frequency, s11_db) in s11.items():
        worst, where = worst_in_band(frequency, s11_db, *BAND_GHZ)
        best = int(np.argmin(s11_db))
        print(f"| S11, {corner} | worst in band {worst:.2f} dB at {where:.3f} GHz, "
              f"least {s11_db[best]:.2f} dB at {frequency[best]:.3f} GHz |")
    for corner, (trimmed, untrimmed) in current.items():
        for kind, rows in [("trimmed", trimmed), ("untrimmed", untrimmed)]:
            (least, cold), (greatest, hot) = span(rows[:, 2], rows[:, 1])
            at_27 = rows[np.isclose(rows[:, 1], 27), 2][0]
            print(f"| LNA current, {corner}, {kind} (code {rows[0, 0]:.0f}) | {at_27:.1f} uA at 27 C, "
                  f"least {least:.1f} uA at {cold:.0f} C, greatest {greatest:.1f} uA at {hot:.0f} C |")


if __name__ == "__main__":
    main()
