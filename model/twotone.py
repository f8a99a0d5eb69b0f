#!/usr/bin/env python3
"""Input IP3 of each third-order product from a two-tone table of the transistor bench."""
import argparse
import math
import sys
from pathlib import Path

# a product rises 3 dB per dB and a fundamental 1 dB per dB, within these
THIRD_SLOPE_TOLERANCE = 0.5
FUNDAMENTAL_SLOPE_TOLERANCE = 0.2
LEAST_LEVELS = 3
# the products at the lowest level must stand this far above the floor run's
FLOOR_MARGIN_DB = 20.0
# an iip3 row of a record must agree with the fit of its own levels
RECORD_TOLERANCE_DB = 0.01

COLUMNS = {"level": 5, "floor": 2, "iip3": 3}


class TwoToneError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise TwoToneError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise TwoToneError(f"{where}: '{text}' is not a finite number")
    return value


def read_record(path):
    """Rows of a bench table or a record, by corner.

    Each corner maps to a dict with "levels" (rows of input, tone 1, tone 2, lower and upper
    product, all dBm, in the file's order), "floor" (lower and upper product with the tones
    off, or None) and "iip3" (lower, upper and mean as the record states them, or None).
    """
    path = Path(path)
    if not path.is_file():
        raise TwoToneError(f"{path} is missing")
    text = path.read_text(errors="replace")
    corners = {}
    for index, line in enumerate(text.splitlines(), start=1):
        words = line.split("#")[0].split()
        if not words:
            continue
        where = f"{path}:{index}"
        kind = words[0]
        if kind not in COLUMNS:
            raise TwoToneError(f"{where}: unknown row '{line.strip()}'")
        if len(words) != COLUMNS[kind] + 2:
            raise TwoToneError(f"{where}: a {kind} row holds the corner and {COLUMNS[kind]} numbers, "
                               f"read '{line.strip()}'")
        values = [number(word, where) for word in words[2:]]
        corner = corners.setdefault(words[1], {"levels": [], "floor": None, "iip3": None})
        if kind == "level":
            corner["levels"].append(values)
        elif corner[kind] is not None:
            raise TwoToneError(f"{where}: a second {kind} row for {words[1]}")
        else:
            corner[kind] = values
    if not corners:
        raise TwoToneError(f"{path} holds no rows")
    for name, corner in corners.items():
        if not corner["levels"]:
            raise TwoToneError(f"{path}: {name} has no level rows")
    return corners


def fit_line(inputs, outputs):
    """Least-squares slope and intercept."""
    count = len(inputs)
    mean_in = sum(inputs) / count
    mean_out = sum(outputs) / count
    spread = sum((x - mean_in) ** 2 for x in inputs)
    slope = sum((x - mean_in) * (y - mean_out) for x, y in zip(inputs, outputs)) / spread
    return slope, mean_out - slope * mean_in


def offset(inputs, outputs, slope):
    """Least-squares intercept of a line of fixed slope."""
    return sum(y - slope * x for x, y in zip(inputs, outputs)) / len(inputs)


def intercepts(levels):
    """Input IP3 of the lower product (2f1 - f2), of the upper one (2f2 - f1) and their mean.

    levels are rows of input, tone 1, tone 2, lower and upper product, all dBm. The 1:1 line
    is fitted to the mean of the two IF tones, and a 3:1 line to each product; each product's
    IIP3 is the input where its line meets the 1:1 line. Returns a dict with lower, upper and
    mean, the free slopes of both tones and both products, and the gain (dB).
    """
    rows = sorted(levels, key=lambda row: row[0])
    if len(rows) < LEAST_LEVELS:
        raise TwoToneError(f"{len(rows)} levels; the fit needs at least {LEAST_LEVELS}")
    if any(len(row) != 5 for row in rows):
        raise TwoToneError("a level holds input, both tones and both products")
    inputs = [row[0] for row in rows]
    if len(set(inputs)) != len(inputs):
        raise TwoToneError("two levels share one input power")

    result = {}
    for name, column in [("tone1", 1), ("tone2", 2)]:
        slope, _ = fit_line(inputs, [row[column] for row in rows])
        if abs(slope - 1) > FUNDAMENTAL_SLOPE_TOLERANCE:
            raise TwoToneError(f"{name} rises {slope:.2f} dB per dB, not 1 +/- {FUNDAMENTAL_SLOPE_TOLERANCE}")
        result[f"slope_{name}"] = slope
    for name, column in [("lower", 3), ("upper", 4)]:
        slope, _ = fit_line(inputs, [row[column] for row in rows])
        if abs(slope - 3) > THIRD_SLOPE_TOLERANCE:
            raise TwoToneError(f"the {name} product rises {slope:.2f} dB per dB, not 3 +/- {THIRD_SLOPE_TOLERANCE}")
        result[f"slope_{name}"] = slope

    gain = offset(inputs, [(row[1] + row[2]) / 2 for row in rows], 1)
    result["gain_db"] = gain
    for name, column in [("lower", 3), ("upper", 4)]:
        result[name] = (gain - offset(inputs, [row[column] for row in rows], 3)) / 2
    result["mean"] = (result["lower"] + result["upper"]) / 2
    return result


def floor_margin(corner):
    """How far the products at the lowest level stand above the floor run's, the lesser."""
    if corner["floor"] is None:
        return None
    lowest = min(corner["levels"], key=lambda row: row[0])
    return min(lowest[3] - corner["floor"][0], lowest[4] - corner["floor"][1])


def check_floor(name, corner):
    margin = floor_margin(corner)
    if margin is not None and margin < FLOOR_MARGIN_DB:
        raise TwoToneError(f"{name}: the products at the lowest level stand {margin:.1f} dB above "
                           f"the floor, less than {FLOOR_MARGIN_DB:.0f} dB")
    return margin


def check_stated(name, corner, found):
    """A record's iip3 row against the fit of its own levels."""
    if corner["iip3"] is None:
        return
    for stated, key in zip(corner["iip3"], ["lower", "upper", "mean"]):
        if abs(stated - found[key]) > RECORD_TOLERANCE_DB:
            raise TwoToneError(f"{name}: the record states IIP3 {key} {stated:.2f} dBm, "
                               f"its levels give {found[key]:.2f} dBm")


def evaluate(path):
    """Each corner's intercepts and floor margin, checked."""
    results = {}
    for name, corner in read_record(path).items():
        try:
            found = intercepts(corner["levels"])
        except TwoToneError as error:
            raise TwoToneError(f"{path}: {name}: {error}") from None
        found["floor_margin_db"] = check_floor(name, corner)
        check_stated(name, corner, found)
        results[name] = (corner, found)
    return results


# record

HEADER = """\
# Two tones at 2.440 and 2.442 GHz of equal available power from 50 ohm, LO at 2.43 GHz and
# 0 dBm per pin, IF loaded with 2 pF per side, at the code found at 27 C; extracted core.
# Outputs are IFP - IFN as dBm into 50 ohm from a 500 ns correlation window, each referred
# to the IF response at 10 MHz: the IF impedance seen by a test current across IFP and IFN,
# by .ac with the LO at rest, at the tone's own frequency against 10 MHz.
# level: corner, input per tone, IF tones at 10 and 12 MHz, lower product (2f1 - f2, 8 MHz)
#   and upper product (2f2 - f1, 14 MHz), dBm
# floor: corner, the 8 and 14 MHz outputs with the tones off, dBm, referred as above
# iip3: corner, input IP3 of the lower and the upper product and their mean, dBm, where a
#   3:1 line through each product meets a 1:1 line through the mean of the two IF tones
"""


def write_record(out, tables, generator, run, command, commit):
    lines = [f"# Generated by {generator} from the run in {run} at commit {commit}; do not edit",
             f"# run: {command}", HEADER.rstrip("\n")]
    for path in tables:
        for name, (corner, found) in evaluate(path).items():
            for row in sorted(corner["levels"], key=lambda row: row[0]):
                lines.append(f"level {name} " + " ".join(f"{value:.2f}" if index == 0 else f"{value:.3f}"
                                                         for index, value in enumerate(row)))
            if corner["floor"] is not None:
                lines.append(f"floor {name} {corner['floor'][0]:.3f} {corner['floor'][1]:.3f}")
            lines.append(f"iip3 {name} {found['lower']:.3f} {found['upper']:.3f} {found['mean']:.3f}")
    Path(out).write_text("\n".join(lines) + "\n")


def report(results):
    for name, (_, found) in results.items():
        prefix = "" if len(results) == 1 else f"{name} "
        for key in ["lower", "upper"]:
            print(f"{prefix}iip3_{key}_dbm = {found[key]:.4f}")
        print(f"{prefix}iip3_dbm = {found['mean']:.4f}")
        for key in ["tone1", "tone2", "lower", "upper"]:
            print(f"{prefix}slope_{key} = {found['slope_' + key]:.4f}")
        print(f"{prefix}gain_db = {found['gain_db']:.4f}")
        if found["floor_margin_db"] is not None:
            print(f"{prefix}floor_margin_db = {found['floor_margin_db']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("tables", nargs="+", help="the bench's twotone.txt of each corner, or a record")
    parser.add_argument("--write", help="write a record of the tables to this file")
    parser.add_argument("--generator", default="model/twotone.py")
    parser.add_argument("--run", default="", help="the run's folder, for the record")
    parser.add_argument("--command", default="", help="the run's command, for the record")
    parser.add_argument("--commit", default="", help="the revision that the run simulated")
    options = parser.parse_args(argv)
    try:
        if options.write:
            if not (options.run and options.command and options.commit):
                raise TwoToneError("a record names its run, command and commit")
            write_record(options.write, options.tables, options.generator, options.run,
                         options.command, options.commit)
            report(evaluate(options.write))
        else:
            for path in options.tables:
                report(evaluate(path))
    except TwoToneError as error:
        sys.exit(f"twotone: {error}")


if __name__ == "__main__":
    main()
