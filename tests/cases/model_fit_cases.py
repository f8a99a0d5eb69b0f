#!/usr/bin/env python3
"""Writes the model fit's small-signal grid and transient cases from the laws below."""

import math
from pathlib import Path

HERE = Path(__file__).resolve().parent
CODES = (0, 8, 16, 24, 31)
TEMPS = (0, 27, 50)
FOUND = 15
POINTS = ((9, 27), (21, 27), (21, 0))
RF_PEAKS = {"small": 0.3e-3, "large1": 5.6e-3, "large2": 10e-3}


def rail(code, temp):
    return 0.740 + 0.008 * code + 2e-5 * (temp - 27)


def laws(code, temp):
    x, t = rail(code, temp) - 0.864, temp - 27
    return {
        "input_ratio": 0.48 + 0.4 * x + 1e-4 * t,
        "lna_gain_db": 10.5 + 40 * x - 30 * x**2 + 0.02 * t,
        "mixer_gm_db": 2.0 + 60 * x + 0.03 * t,
        "if_kohm": 9.8 - 8 * x - 0.006 * t,
        "if_pole_mhz": 11.0 + 5 * x + 0.01 * t,
        "nf_lna_db": 5.0 - 8 * x + 0.002 * t,
        "if_noise_db": 28.9 + 20 * x + 0.03 * t,
        "running_factor": 0.8 + 0.5 * x - 0.001 * t,
        "lna_sat_v": 0.09 + 0.2 * x,
    }


def fundamental(level, amplitude, samples=4000):
    """Fundamental of level * tanh(amplitude sin / level), by a DFT over one period."""
    total = 0.0
    for n in range(samples):
        phase = 2 * math.pi * (n + 0.25) / samples
        total += level * math.tanh(amplitude * math.sin(phase) / level) * math.sin(phase)
    return 2 * total / samples


def ac_case():
    lines = ["* model fit case, written by tests/cases/model_fit_cases.py: small-signal surfaces",
             "* over x = rail - 0.864 V and t = T - 27 C, the rail 0.740 + 0.008 code + 2e-5 t V",
             "result run_temp 27 code 15",
             "result rsil_noise_ratio 1.0001 rppd_noise_ratio 0.999",
             "plan codes " + " ".join(map(str, CODES)) + " temps " + " ".join(map(str, TEMPS))]
    for temp in TEMPS:
        for code in CODES + (FOUND,):
            law = laws(code, temp)
            ratio = 10 / law["if_pole_mhz"]
            if_ohm = 1e3 * law["if_kohm"] / math.sqrt(1 + ratio**2)
            phase = -math.degrees(math.atan(ratio))
            lines.append(
                f"acgrid code {code} temp {temp} vlna {rail(code, temp):.9g} "
                f"input_ratio {law['input_ratio']:.9g} lna_gain {10 ** (law['lna_gain_db'] / 20):.9g} "
                f"mixer_gm_ms {10 ** (law['mixer_gm_db'] / 20):.9g} if_ohm {if_ohm:.9g} "
                f"if_phase_deg {phase:.9g} nf_lna_db {law['nf_lna_db']:.9g} "
                f"if_noise_nv {10 ** (law['if_noise_db'] / 20):.9g}")
    return "\n".join(lines) + "\n"


def transient_case(code, temp, levels):
    law = laws(code, temp)
    ratio = 10 / law["if_pole_mhz"]
    gain = 10 ** (law["lna_gain_db"] / 20)
    mixer = (2 / math.pi * law["running_factor"] * 1e-3 * 10 ** (law["mixer_gm_db"] / 20)
             * 1e3 * law["if_kohm"] / 2 / math.sqrt(1 + ratio**2))
    lines = [f"* model fit case, written by tests/cases/model_fit_cases.py: code {code} at {temp} C,",
             "* the running factor 0.8 + 0.5 x - 0.001 t and a tanh at lna_out of 0.09 + 0.2 x V"]
    for level in levels:
        rf = RF_PEAKS[level]
        lna = gain * rf
        if_amplitude = mixer * fundamental(law["lna_sat_v"], lna)
        lines.append(f"result if_{level} {if_amplitude:.9g} rf_{level} {rf:.9g} lna_{level} {lna:.9g} "
                     f"source_{level} {rf / law['input_ratio']:.9g}")
    lines.append("result vlna_drift_mv 0.02 vblo_drift_mv 0.8 ifcm_drift_mv 1.5 ifcm_limit_mv 3.4")
    lines.append(f"result vlna_v {rail(code, temp) - 0.004:.6g} run_temp {temp} code {code}")
    return "\n".join(lines) + "\n"


def main():
    (HERE / "model_fit_ac.log").write_text(ac_case())
    for name, (code, temp) in zip(("low", "high", "far"), POINTS):
        levels = ("small",) if name == "far" else tuple(RF_PEAKS)
        (HERE / f"model_fit_transient_{name}.log").write_text(transient_case(code, temp, levels))


if __name__ == "__main__":
    main()
