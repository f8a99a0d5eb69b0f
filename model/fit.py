#!/usr/bin/env python3
"""Fit the parameters of embleed_rx from the model bench's block simulations."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

import twotone

RAIL_CENTRE_V = 0.864
TEMP_REF_C = 27.0
IREF_UA = 2 * 18.75 * 1.03
IF_TEST_HZ = 10e6
CURRENT_ERROR_LIMIT_PCT = 1.0
GRID_FIELDS = ("code", "temp", "vlna", "i_lna_ua", "isense_ua")
AC_FIELDS = ("code", "temp", "vlna", "input_ratio", "lna_gain", "mixer_gm_ms", "if_ohm",
             "if_phase_deg", "nf_lna_db", "if_noise_nv")
LEVELS = ("small", "large1", "large2")
SURFACE_ERROR_LIMIT_DB = 0.5
RUNNING_SPREAD_LIMIT_DB = 3.0
BOLTZMANN = 1.380649e-23
NOISE_TEMP_K = 290.0
SOURCE_OHM = 50.0


class FitError(Exception):
    pass


# log reading

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path} is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise FitError(f"{path} is empty")
    return text


def number(text, name, path):
    try:
        value = float(text)
    except ValueError:
        raise FitError(f"{path}: {name} is not a number ({text!r})") from None
    if not math.isfinite(value):
        raise FitError(f"{path}: {name} is {text}")
    return value


def read_results(path, names):
    """Values from 'result name value name value ...' lines; the last one of each wins."""
    text = read_text(path)
    values = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "result":
            continue
        if len(words) % 2 != 1:
            raise FitError(f"{path}: garbled result line {line.strip()!r}")
        for name, value in zip(words[1::2], words[2::2]):
            values[name] = number(value, name, path)
    missing = [name for name in names if name not in values]
    if missing:
        raise FitError(f"{path}: no {', '.join(missing)}")
    return values


def read_plan(text, path):
    """The codes and temperatures that a grid deck meant to run ('plan codes ... temps ...')."""
    plans = [line.split() for line in text.splitlines() if line.startswith("plan ")]
    if len(plans) != 1:
        raise FitError(f"{path}: {len(plans)} plan lines, the grid needs one")
    words = plans[0]
    if "codes" not in words or "temps" not in words or words.index("codes") > words.index("temps"):
        raise FitError(f"{path}: garbled plan line {' '.join(words)!r}")
    codes = [number(word, "plan code", path) for word in words[words.index("codes") + 1:words.index("temps")]]
    temps = [number(word, "plan temperature", path) for word in words[words.index("temps") + 1:]]
    if not codes or not temps:
        raise FitError(f"{path}: the plan names no codes or no temperatures")
    return codes, temps


def read_table(path, keyword, fields):
    """Grid lines 'keyword name value ...', every planned code at every planned temperature."""
    text = read_text(path)
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != keyword:
            continue
        if len(words) != 1 + 2 * len(fields) or tuple(words[1::2]) != fields:
            raise FitError(f"{path}: garbled {keyword} line {line.strip()!r}")
        rows.append([number(value, name, path) for name, value in zip(fields, words[2::2])])
    if not rows:
        raise FitError(f"{path}: no {keyword} lines")
    grid = np.array(rows)
    codes, temps = read_plan(text, path)
    for temp in temps:
        for code in codes:
            if not np.any(np.isclose(grid[:, 0], code) & np.isclose(grid[:, 1], temp, atol=0.01)):
                raise FitError(f"{path}: the grid has no point at code {code:g} and {temp:g} C")
    if len(temps) < 3:
        raise FitError(f"{path}: the grid has {len(temps)} temperatures, the fit needs 3")
    if len(codes) < 5:
        raise FitError(f"{path}: the grid has {len(codes)} codes, the fit needs 5")
    return grid


def read_grid(path):
    return read_table(path, "grid", GRID_FIELDS)


# rail and current

def rail_columns(code, temp):
    t = temp - TEMP_REF_C
    return np.column_stack([np.ones_like(code), code, code**2, code**3, t, t * code])


def current_columns(rail, temp):
    x = rail - RAIL_CENTRE_V
    t = temp - TEMP_REF_C
    return np.column_stack([x**p * t**q for p in range(4) for q in range(3)])


def fit_trim(grid):
    code, temp, rail, current, isense = grid.T
    if np.any(current <= 0):
        raise FitError("the grid has a non-positive LNA current")
    if np.any(rail <= 0):
        raise FitError("the grid has a non-positive rail")

    rail_fit = np.linalg.lstsq(rail_columns(code, temp), rail, rcond=None)[0]
    current_fit = np.linalg.lstsq(current_columns(rail, temp), np.log(current), rcond=None)[0]

    # the whole chain, code and temperature to current, against every simulated point
    rail_model = rail_columns(code, temp) @ rail_fit
    current_model = np.exp(current_columns(rail_model, temp) @ current_fit)
    error_pct = 100 * np.abs(current_model / current - 1).max()
    if error_pct > CURRENT_ERROR_LIMIT_PCT:
        raise FitError(f"the current law misses a simulated point by {error_pct:.2f} %, "
                       f"more than {CURRENT_ERROR_LIMIT_PCT} %")

    # The comparator clamps isense once it passes IREF, so only points below it count.
    below = isense < 0.95 * IREF_UA
    if below.sum() < 3:
        raise FitError("fewer than 3 grid points have isense below IREF")
    isense_ratio = float(np.mean(isense[below] / current[below]))

    params = {f"rail_v{k}": rail_fit[k] for k in range(4)}
    params["rail_t0"] = rail_fit[4]
    params["rail_t1"] = rail_fit[5]
    for index, (p, q) in enumerate((p, q) for p in range(4) for q in range(3)):
        params[f"current_c{p}{q}"] = current_fit[index]
    params["isense_ratio"] = isense_ratio
    return params, error_pct


# surfaces over rail and temperature

def surface_columns(rail, temp):
    x = np.asarray(rail, dtype=float) - RAIL_CENTRE_V
    t = np.asarray(temp, dtype=float) - TEMP_REF_C
    return np.column_stack([np.ones_like(x), x, x**2, x**3, x**4, t, x * t, x**2 * t, t**2])


def surface(coefficients, rail, temp):
    return surface_columns(np.atleast_1d(rail), np.atleast_1d(temp)) @ coefficients


def fit_surface(name, rail, temp, values, in_db):
    """Least squares over the grid; the worst miss in dB, of the value or of its ratio."""
    coefficients = np.linalg.lstsq(surface_columns(rail, temp), values, rcond=None)[0]
    model = surface(coefficients, rail, temp)
    if in_db:
        error_db = float(np.abs(model - values).max())
    else:
        error_db = float(np.abs(20 * np.log10(model / values)).max())
    if not error_db <= SURFACE_ERROR_LIMIT_DB:
        raise FitError(f"the {name} surface misses a grid point by {error_db:.2f} dB, "
                       f"more than {SURFACE_ERROR_LIMIT_DB} dB")
    return coefficients, error_db


def fit_small_signal(acgrid):
    code, temp, rail, input_ratio, lna_gain, gm_ms, if_ohm, if_phase, nf_lna, if_noise = acgrid.T
    if np.any(lna_gain <= 0) or np.any(gm_ms <= 0) or np.any(if_ohm <= 0) or np.any(if_noise <= 0):
        raise FitError("the small-signal grid has a non-positive gain, impedance or noise")
    if np.any(if_phase <= -90) or np.any(if_phase >= 0):
        raise FitError("an IF impedance's phase is outside (-90, 0) deg, so no single pole fits")
    if np.any(nf_lna <= 0):
        raise FitError("the small-signal grid has a non-positive noise figure")
    phase = np.radians(-if_phase)
    quantities = {
        "input_ratio": (input_ratio, False),
        "lna_gain_db": (20 * np.log10(lna_gain), True),
        "mixer_gm_db": (20 * np.log10(gm_ms), True),
        "if_kohm": (if_ohm / np.cos(phase) / 1e3, False),
        "if_pole_mhz": (IF_TEST_HZ / 1e6 / np.tan(phase), False),
        "nf_lna_db": (nf_lna, True),
        "if_noise_db": (20 * np.log10(if_noise), True),
    }
    surfaces, errors = {}, {}
    for name, (values, in_db) in quantities.items():
        surfaces[name], errors[name] = fit_surface(name, rail, temp, values, in_db)
    return surfaces, errors


class Surfaces:
    """The small-signal surfaces at one rail and temperature, in the model's own units."""

    def __init__(self, surfaces, rail, temp):
        def value(name):
            return float(surface(surfaces[name], rail, temp)[0])
        self.input_ratio = value("input_ratio")
        self.lna_gain = 10 ** (value("lna_gain_db") / 20)
        self.mixer_gm = 1e-3 * 10 ** (value("mixer_gm_db") / 20)
        self.if_ohm = 1e3 * value("if_kohm")
        self.if_pole_hz = 1e6 * value("if_pole_mhz")
        self.nf_lna_db = value("nf_lna_db")
        self.if_noise = 1e-9 * 10 ** (value("if_noise_db") / 20)

    def mixer_gain(self, running_factor, frequency=IF_TEST_HZ):
        """IF over lna_out: the pair's RF current, switched into half the IF load and its pole."""
        return (2 / math.pi * running_factor * self.mixer_gm * self.if_ohm / 2
                / math.sqrt(1 + (frequency / self.if_pole_hz) ** 2))

    def noise_factor(self, running_factor):
        """The LNA's own noise factor, and the IF's noise referred to the source through the
        conversion gain, an estimate from the LO at rest."""
        gain = self.input_ratio * self.lna_gain * self.mixer_gain(running_factor)
        mixer_share = (self.if_noise / gain) ** 2 / (4 * BOLTZMANN * NOISE_TEMP_K * SOURCE_OHM)
        return 10 ** (self.nf_lna_db / 10) + mixer_share, mixer_share


# compression

def tanh_gain(u):
    """Fundamental gain of tanh at input amplitude u, relative to its small-signal gain."""
    theta = (np.arange(4096) + 0.5) * math.pi / 4096
    return float(np.mean(np.tanh(u * np.sin(theta)) * np.sin(theta)) * 2 / u)


def tanh_input(gain_ratio):
    """Input amplitude, relative to the saturation level, at which tanh's gain is gain_ratio."""
    low, high = 1e-6, 50.0
    for _ in range(200):
        middle = (low + high) / 2
        if tanh_gain(middle) > gain_ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def saturation_level(amplitudes, gain_ratios):
    """lna_out level of the tanh that fits the gain drops at every level (least squares in
    dB), and the levels that each drop alone gives."""
    alone = []
    for amplitude, ratio in zip(amplitudes, gain_ratios):
        if not 0 < ratio < 1:
            raise FitError(f"a large tone's gain is {20 * math.log10(ratio):+.3f} dB from the "
                           "small tone's, so no saturation level fits")
        alone.append(amplitude / tanh_input(ratio))

    def miss(level):
        return sum((20 * math.log10(tanh_gain(amplitude / level)) - 20 * math.log10(ratio)) ** 2
                   for amplitude, ratio in zip(amplitudes, gain_ratios))

    low, high = math.log(min(alone) / 2), math.log(max(alone) * 2)
    for _ in range(100):
        first, second = low + (high - low) / 3, high - (high - low) / 3
        if miss(math.exp(first)) < miss(math.exp(second)):
            high = second
        else:
            low = first
    return math.exp((low + high) / 2), alone


def available_dbm(source_amplitude):
    return 10 * math.log10(source_amplitude**2 / (8 * SOURCE_OHM) / 1e-3)


# transients under the running LO

def read_transient(path, levels=LEVELS):
    amplitudes = [f"{quantity}_{level}" for level in levels for quantity in ("if", "rf", "lna", "source")]
    names = amplitudes + ["vlna_drift_mv", "vblo_drift_mv", "ifcm_drift_mv", "ifcm_limit_mv", "run_temp", "code"]
    values = read_results(path, names)
    if values["vlna_drift_mv"] > 1 or values["vblo_drift_mv"] > 2 or values["ifcm_drift_mv"] > values["ifcm_limit_mv"]:
        raise FitError(f"{path}: VLNA, vblo or the IF common mode moved more than 1 mV, 2 mV or "
                       "2 % of the load drop across a window")
    for name in amplitudes:
        if values[name] <= 0:
            raise FitError(f"{path}: {name} is {values[name]:g}")
    return values


def line(points, values, name):
    """c0 + c1 x through two points (x, t) at one temperature."""
    (x0, t0), (x1, t1) = points
    if abs(t0 - t1) > 0.01 or abs(x1 - x0) < 1e-4:
        raise FitError(f"the two large-tone points are not at one temperature and two rails, so {name} can't be fitted")
    slope = (values[1] - values[0]) / (x1 - x0)
    return np.array([values[0] - slope * x0, slope, 0.0])


def plane(points, values, name):
    """c0 + c1 x + c2 t through three points (x, t)."""
    matrix = np.array([[1.0, x, t] for x, t in points])
    if abs(np.linalg.det(matrix)) < 1e-9:
        raise FitError(f"the transient points do not span rail and temperature, so {name} can't be fitted")
    return np.linalg.solve(matrix, np.array(values))


# the whole fit

def fit(grid_log, ac_log, transient_logs):
    grid = read_grid(grid_log)
    acgrid = read_table(ac_log, "acgrid", AC_FIELDS)
    ac = read_results(ac_log, ("rsil_noise_ratio", "rppd_noise_ratio", "code", "run_temp"))
    grid_code = read_results(grid_log, ("code",))["code"]
    if grid_code != ac["code"]:
        raise FitError(f"the grids found different codes at 27 C: {grid_code:g} and {ac['code']:g}")
    code = grid_code
    corner_temp = ac["run_temp"]
    if min(ac["rsil_noise_ratio"], ac["rppd_noise_ratio"]) < 0.5:
        raise FitError("rsil or rppd made no thermal noise, so the noise figure can't be used")
    if len(transient_logs) != 3:
        raise FitError(f"{len(transient_logs)} transient runs, the fit needs 3 (the last with the small tone alone)")

    params, current_error_pct = fit_trim(grid)

    def rail_at(code_value, temp):
        t = temp - TEMP_REF_C
        return (params["rail_v0"] + params["rail_v1"] * code_value + params["rail_v2"] * code_value**2
                + params["rail_v3"] * code_value**3 + (params["rail_t0"] + params["rail_t1"] * code_value) * t)

    surfaces, surface_errors = fit_small_signal(acgrid)

    # The running factor is the chain's gain under the running LO over its estimate from the
    # grid at rest, the LNA's .ac gain and the pair's RF current switched into the IF load.
    points, factors, levels, level_points, lna_misses, spreads = [], [], [], [], [], []
    for index, path in enumerate(transient_logs):
        large = index < 2
        run = read_transient(path, LEVELS if large else LEVELS[:1])
        if run["code"] == code and abs(run["run_temp"] - corner_temp) < 0.01:
            raise FitError(f"{path} ran at the found code and the corner's temperature, which the "
                           "agreement keeps apart from the fit")
        rail = rail_at(run["code"], run["run_temp"])
        here = Surfaces(surfaces, rail, run["run_temp"])
        chain_small = run["if_small"] / run["rf_small"]
        factors.append(chain_small / here.lna_gain / here.mixer_gain(1.0))
        lna_misses.append(20 * math.log10(run["lna_small"] / run["rf_small"] / here.lna_gain))
        points.append((rail - RAIL_CENTRE_V, run["run_temp"] - TEMP_REF_C))
        if large:
            ratios = [run[f"if_{level}"] / run[f"rf_{level}"] / chain_small for level in LEVELS[1:]]
            amplitudes = [here.lna_gain * run[f"rf_{level}"] for level in LEVELS[1:]]
            level, alone = saturation_level(amplitudes, ratios)
            levels.append(level)
            level_points.append(points[-1])
            spreads.append(100 * (max(alone) / min(alone) - 1))
    if min(factors) <= 0 or 20 * math.log10(max(factors) / min(factors)) > RUNNING_SPREAD_LIMIT_DB:
        raise FitError(f"the running factors {', '.join(f'{f:.3f}' for f in factors)} differ by more "
                       f"than {RUNNING_SPREAD_LIMIT_DB} dB between the transient points")
    running_plane = plane(points, factors, "the running factor")
    saturation_plane = line(level_points, levels, "the saturation level")

    for name, coefficients in surfaces.items():
        for index, value in enumerate(coefficients):
            params[f"{name}_c{index}"] = value
    for index, value in enumerate(running_plane):
        params[f"running_factor_c{index}"] = value
    for index, value in enumerate(saturation_plane):
        params[f"lna_sat_v_c{index}"] = value

    # the model at the found code and the corner's temperature
    rail = rail_at(code, corner_temp)
    x, t = rail - RAIL_CENTRE_V, corner_temp - TEMP_REF_C
    running_factor = float(running_plane @ [1, x, t])
    lna_sat_v = float(saturation_plane @ [1, x, t])
    here = Surfaces(surfaces, rail, corner_temp)
    check_ranges({"running_factor": running_factor, "lna_sat_v": lna_sat_v, "input_ratio": here.input_ratio,
                  "lna_gain": here.lna_gain, "if_pole_hz": here.if_pole_hz, "nf_lna_db": here.nf_lna_db})
    noise_factor, mixer_share = here.noise_factor(running_factor)
    mixer_gain = here.mixer_gain(running_factor)
    at_code = np.isclose(grid[:, 0], code) & np.isclose(grid[:, 1], TEMP_REF_C, atol=0.01)
    figures = {
        "code": code,
        "fit_code_low": min(read_results(path, ("code",))["code"] for path in transient_logs),
        "fit_code_high": max(read_results(path, ("code",))["code"] for path in transient_logs),
        "fit_far_temp": max((read_results(path, ("run_temp",))["run_temp"] for path in transient_logs),
                            key=lambda temp: abs(temp - corner_temp)),
        "cg_fit_db": 20 * math.log10(here.lna_gain * mixer_gain),
        "lna_gain_db": 20 * math.log10(here.lna_gain),
        "lna_gain_tran_worst_db": max(lna_misses, key=abs),
        "mixer_gain_db": 20 * math.log10(mixer_gain),
        "running_factor": running_factor,
        "running_factor_spread_db": 20 * math.log10(max(factors) / min(factors)),
        "input_ratio": here.input_ratio,
        "lna_sat_mv": 1e3 * lna_sat_v,
        "lna_sat_spread_pct": max(spreads),
        "input_p1db_dbm": available_dbm(tanh_input(10 ** (-1 / 20)) * lna_sat_v
                                        / here.lna_gain / here.input_ratio),
        "if_pole_mhz": here.if_pole_hz / 1e6,
        "nf_lna_db": here.nf_lna_db,
        "nf_db": 10 * math.log10(noise_factor),
        "mixer_noise_share_db": 10 * math.log10(noise_factor) - here.nf_lna_db,
        "surface_error_worst_db": max(surface_errors.values()),
        "isense_ratio": params["isense_ratio"],
        "i_fit_error_pct": current_error_pct,
        "i_lna_27c_sim_ua": grid[at_code, 3][0] if at_code.any() else float("nan"),
        "vlna_drift_mv": max(read_transient(path, LEVELS[:1])["vlna_drift_mv"] for path in transient_logs),
        "vblo_drift_mv": max(read_transient(path, LEVELS[:1])["vblo_drift_mv"] for path in transient_logs),
        "ifcm_drift_mv": max(read_transient(path, LEVELS[:1])["ifcm_drift_mv"] for path in transient_logs),
    }
    if not at_code.any():
        raise FitError(f"the grid has no point at code {code:g} and {TEMP_REF_C:g} C")
    return params, figures


def check_ranges(values):
    limits = {
        "running_factor": (0.2, 2.0),
        "lna_sat_v": (1e-4, 10),
        "input_ratio": (0.05, 1.5),
        "lna_gain": (0.1, 100),
        "if_pole_hz": (1e5, 1e10),
        "nf_lna_db": (0.01, 30),
    }
    for name, (low, high) in limits.items():
        value = values[name]
        if not math.isfinite(value) or not low <= value <= high:
            raise FitError(f"{name} = {value:.6g} at the found code is outside its range {low:g} to {high:g}")


def transistor_intercepts(path, corner):
    """The recorded two-tone test's IIP3 at one corner, from its levels, which must show the
    products rising about 3 dB per dB."""
    results = twotone.evaluate(path)
    if corner not in results:
        raise FitError(f"{path} holds no two-tone levels at {corner}")
    found = results[corner][1]
    return {"iip3_transistor_lower_dbm": found["lower"], "iip3_transistor_upper_dbm": found["upper"],
            "iip3_transistor_dbm": found["mean"]}


def write_overrides(path, params, source):
    lines = [f"// Generated by model/fit.py from {source}. Do not edit."]
    names = list(params)
    for index, name in enumerate(names):
        comma = "," if index < len(names) - 1 else ""
        lines.append(f".{name}({params[name]:.9g}){comma}")
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--grid", required=True, help="log of the rail and current grid")
    parser.add_argument("--ac", required=True, help="log of the small-signal and noise grid")
    parser.add_argument("--transient", required=True, nargs="+",
                        help="logs of the three transients with the LO, at points other than the found code; "
                        "the first two with three tone levels, the last with the small tone alone")
    parser.add_argument("--out", required=True, help="parameter override file to write")
    parser.add_argument("--source", help="run named in the override file's first line")
    parser.add_argument("--twotone", help="record of the two-tone test on the transistors, printed beside the fit")
    parser.add_argument("--corner", help="the record's corner to print")
    args = parser.parse_args(argv)
    if (args.twotone is None) != (args.corner is None):
        parser.error("--twotone and --corner go together")

    try:
        params, figures = fit(args.grid, args.ac, args.transient)
        for name, value in params.items():
            if not math.isfinite(value):
                raise FitError(f"{name} fitted to {value}")
        if args.twotone is not None:
            figures.update(transistor_intercepts(args.twotone, args.corner))
    except (FitError, twotone.TwoToneError) as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    source = args.source or str(Path(args.grid).resolve().parent)
    write_overrides(args.out, params, source)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
