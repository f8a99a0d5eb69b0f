#!/usr/bin/env python3
"""Fit the parameters of embleed_rx from the model bench's block simulations."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

RAIL_CENTRE_V = 0.864
TEMP_REF_C = 27.0
IREF_UA = 2 * 18.75 * 1.03
IF_TEST_HZ = 10e6
CURRENT_ERROR_LIMIT_PCT = 1.0
GRID_FIELDS = ("code", "temp", "vlna", "i_lna_ua", "isense_ua")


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


def read_grid(path):
    text = read_text(path)
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "grid":
            continue
        if len(words) != 1 + 2 * len(GRID_FIELDS) or tuple(words[1::2]) != GRID_FIELDS:
            raise FitError(f"{path}: garbled grid line {line.strip()!r}")
        rows.append([number(value, name, path) for name, value in zip(GRID_FIELDS, words[2::2])])
    if not rows:
        raise FitError(f"{path}: no grid lines")
    grid = np.array(rows)
    temps = sorted(set(grid[:, 1].round(3)))
    if len(temps) < 3:
        raise FitError(f"{path}: the grid has {len(temps)} temperatures, the fit needs 3")
    for temp in temps:
        codes = set(grid[np.isclose(grid[:, 1], temp, atol=1e-3), 0])
        if len(codes) < 5:
            raise FitError(f"{path}: {len(codes)} codes at {temp} C, the fit needs 5")
    return grid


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


def saturation_level(lna_amplitude, gain_ratio):
    """lna_out level of the tanh whose fundamental gain falls to gain_ratio at lna_amplitude."""
    if not 0 < gain_ratio < 1:
        raise FitError(f"the large tone's gain is {20 * math.log10(gain_ratio):+.3f} dB from the "
                       "small tone's, so no saturation level fits")
    return lna_amplitude / tanh_input(gain_ratio)


def available_dbm(pin_amplitude, input_ratio):
    source = pin_amplitude / input_ratio
    return 10 * math.log10(source**2 / (8 * 50) / 1e-3)


# the whole fit

def fit(grid_log, ac_log, transient_log):
    grid = read_grid(grid_log)
    ac = read_results(ac_log, ("input_ratio", "lna_gain", "if_ohm", "if_phase_deg", "nf_db",
                               "rsil_noise_ratio", "rppd_noise_ratio", "code"))
    tran = read_results(transient_log, (
        "if_small", "rf_small", "lna_small", "source_small",
        "if_large", "rf_large", "lna_large", "source_large",
        "vlna_drift_mv", "vblo_drift_mv", "ifcm_drift_mv", "ifcm_limit_mv", "code"))
    grid_code = read_results(grid_log, ("code",))["code"]

    codes = {grid_code, ac["code"], tran["code"]}
    if len(codes) != 1:
        raise FitError(f"the block runs found different codes at 27 C: {sorted(codes)}")
    code = codes.pop()

    # A window on a node still moving would fit a gain that the chip never settles to.
    if tran["vlna_drift_mv"] > 1 or tran["vblo_drift_mv"] > 2 or tran["ifcm_drift_mv"] > tran["ifcm_limit_mv"]:
        raise FitError("VLNA, vblo or the IF common mode moved more than 1 mV, 2 mV or "
                       "2 % of the load drop across a transient window")
    if min(ac["rsil_noise_ratio"], ac["rppd_noise_ratio"]) < 0.5:
        raise FitError("rsil or rppd made no thermal noise, so the noise figure can't be used")

    params, current_error_pct = fit_trim(grid)

    params["input_ratio"] = ac["input_ratio"]
    params["lna_gain"] = ac["lna_gain"]
    params["mixer_gain"] = tran["if_small"] / tran["lna_small"]
    if not -90 < ac["if_phase_deg"] < 0:
        raise FitError(f"the IF impedance's phase is {ac['if_phase_deg']} deg, outside (-90, 0)")
    params["if_pole_hz"] = IF_TEST_HZ / math.tan(math.radians(-ac["if_phase_deg"]))
    params["nf_db"] = ac["nf_db"]

    # Compression is the chain's own, from the pin to the IF, and the model puts it at lna_out.
    gain_ratio = (tran["if_large"] / tran["rf_large"]) / (tran["if_small"] / tran["rf_small"])
    params["lna_sat_v"] = saturation_level(params["lna_gain"] * tran["rf_large"], gain_ratio)

    check_ranges(params)

    cg_transistor_db = 20 * math.log10(tran["if_small"] / tran["rf_small"])
    figures = {
        "code": code,
        "cg_transistor_db": cg_transistor_db,
        "cg_fit_db": 20 * math.log10(params["lna_gain"] * params["mixer_gain"]),
        "cg_large_change_db": 20 * math.log10(gain_ratio),
        "large_tone_dbm": available_dbm(tran["source_large"], 1.0),
        "lna_gain_db": 20 * math.log10(params["lna_gain"]),
        "lna_gain_tran_db": 20 * math.log10(tran["lna_small"] / tran["rf_small"]),
        "mixer_gain_db": 20 * math.log10(params["mixer_gain"]),
        "input_ratio": params["input_ratio"],
        "lna_sat_mv": 1e3 * params["lna_sat_v"],
        "input_p1db_dbm": available_dbm(tanh_input(10 ** (-1 / 20)) * params["lna_sat_v"]
                                        / params["lna_gain"], params["input_ratio"]),
        "if_pole_mhz": params["if_pole_hz"] / 1e6,
        "nf_db": params["nf_db"],
        "isense_ratio": params["isense_ratio"],
        "i_fit_error_pct": current_error_pct,
        "vlna_drift_mv": tran["vlna_drift_mv"],
        "vblo_drift_mv": tran["vblo_drift_mv"],
        "ifcm_drift_mv": tran["ifcm_drift_mv"],
    }
    at_code = np.isclose(grid[:, 0], code) & np.isclose(grid[:, 1], TEMP_REF_C, atol=0.01)
    if not at_code.any():
        raise FitError(f"the grid has no point at code {code:g} and {TEMP_REF_C:g} C")
    figures["i_lna_27c_sim_ua"] = grid[at_code, 3][0]
    return params, figures


def check_ranges(params):
    limits = {
        "rail_v0": (0.5, 1.2),
        "rail_v1": (1e-3, 20e-3),
        "isense_ratio": (0.2, 0.3),
        "input_ratio": (0.05, 1.5),
        "lna_gain": (0.1, 100),
        "lna_sat_v": (1e-4, 10),
        "mixer_gain": (0.1, 1000),
        "if_pole_hz": (1e5, 1e10),
        "nf_db": (0.01, 30),
    }
    for name, (low, high) in limits.items():
        value = params.get(name)
        if value is None or not math.isfinite(value):
            raise FitError(f"no value fitted for {name}")
        if not low <= value <= high:
            raise FitError(f"{name} = {value:.6g} is outside its range {low:g} to {high:g}")
    for name, value in params.items():
        if not math.isfinite(value):
            raise FitError(f"{name} fitted to {value}")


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
    parser.add_argument("--ac", required=True, help="log of the small-signal and noise run")
    parser.add_argument("--transient", required=True, help="log of the transient with the LO")
    parser.add_argument("--out", required=True, help="parameter override file to write")
    parser.add_argument("--source", help="run named in the override file's first line")
    args = parser.parse_args(argv)

    try:
        params, figures = fit(args.grid, args.ac, args.transient)
    except FitError as error:
        print(f"fit: {error}", file=sys.stderr)
        return 1
    source = args.source or str(Path(args.grid).resolve().parent)
    write_overrides(args.out, params, source)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
