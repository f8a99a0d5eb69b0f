"""The top bench plot's reading of wrdata files and of the code bits."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "bench" / "top_plot.py"
spec = importlib.util.spec_from_file_location("top_plot", SCRIPT)
top_plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(top_plot)


def test_code_from_bits_weights_bit_zero_least():
    supply = 1.2
    high, low = np.array([1.2]), np.array([0.0])
    # code 6: bits 1 and 2 high
    assert top_plot.code_from_bits([low, high, high, low, low], supply)[0] == 6
    assert top_plot.code_from_bits([high, high, low, low, low], supply)[0] == 3
    assert top_plot.code_from_bits([low, low, low, high, high], supply)[0] == 24


def test_load_splits_time_and_value_pairs(tmp_path):
    time = np.linspace(0, 1e-6, 200)
    table = np.column_stack([time, 2 * time, time, -time])
    np.savetxt(tmp_path / "waves.txt", table)
    read_time, (first, second) = top_plot.load(tmp_path / "waves.txt", 2)
    assert np.allclose(read_time, time)
    assert np.allclose(first, 2 * time)
    assert np.allclose(second, -time)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SystemExit):
        top_plot.load(tmp_path / "absent.txt", 2)


def test_wrong_column_count_fails(tmp_path):
    np.savetxt(tmp_path / "waves.txt", np.ones((200, 3)))
    with pytest.raises(SystemExit):
        top_plot.load(tmp_path / "waves.txt", 2)


def test_garbled_file_fails(tmp_path):
    (tmp_path / "waves.txt").write_text("0 1 0 x\n" * 200)
    with pytest.raises(SystemExit):
        top_plot.load(tmp_path / "waves.txt", 2)
