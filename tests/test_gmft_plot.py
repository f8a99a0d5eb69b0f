"""Known answers and bad inputs for the gm fT / ID sweep's reduction."""
import importlib.util
import math
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "bench" / "gmft_plot.py"
spec = importlib.util.spec_from_file_location("gmft_plot", SCRIPT)
gmft_plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gmft_plot)


def write_sweep(path, current, gm, cgate):
    gate = np.linspace(0.1, 0.9, len(current))
    table = np.column_stack([gate, current, gm, cgate])
    np.savetxt(path, table, header="v-sweep id gm cg", comments="")


def test_transit_frequency_known_answer(tmp_path):
    # 10 GHz: gm = 2 pi 10 GHz x 1 fF
    count = 20
    current = np.linspace(1e-6, 20e-6, count)
    gm = np.full(count, 2 * math.pi * 10e9 * 1e-15)
    write_sweep(tmp_path / "sweep.txt", current, gm, np.full(count, 1e-15))
    _, _, ft = gmft_plot.figure_of_merit(tmp_path / "sweep.txt")
    assert ft == pytest.approx(10e9, rel=1e-6)


def test_rail_for_current_interpolates_and_refuses_outside():
    rail = np.array([0.7, 0.8, 0.9, 1.0])
    current = np.array([1e-6, 2e-6, 4e-6, 8e-6])
    assert gmft_plot.rail_for_current(rail, current, 3e-6) == pytest.approx(0.85)
    assert math.isnan(gmft_plot.rail_for_current(rail, current, 9e-6))
    assert math.isnan(gmft_plot.rail_for_current(rail, current, 0.5e-6))


def test_missing_sweep_fails(tmp_path):
    with pytest.raises(SystemExit):
        gmft_plot.load(tmp_path / "absent.txt")


def test_garbled_sweep_fails(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("v-sweep id gm cg\n0.1 1e-6 nonsense 1e-15\n")
    with pytest.raises(SystemExit):
        gmft_plot.load(path)


def test_short_sweep_fails(tmp_path):
    path = tmp_path / "short.txt"
    write_sweep(path, np.array([1e-6, 2e-6]), np.array([1e-5, 2e-5]), np.array([1e-15, 1e-15]))
    with pytest.raises(SystemExit):
        gmft_plot.load(path)
