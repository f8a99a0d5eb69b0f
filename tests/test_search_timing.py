import math
import os
import subprocess
import sys

import numpy as np
import pytest

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "bench", "search_timing.py")
STEP = 1e-9
SUPPLY = 1.2
TAU = 0.2e-6


def waves(path, trials, done_at):
    """A search: each trial (start s, code, VLNA target, CMP high from s) settles VLNA
    exponentially with TAU from the last level; EN at 100 ns."""
    time = np.arange(0, done_at + 0.5e-6, STEP)
    vlna = np.full_like(time, 0.80)
    cmp_out = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(5)]
    level = 0.80
    for index, (start, code, target, cmp_high) in enumerate(trials):
        stop = trials[index + 1][0] if index + 1 < len(trials) else time[-1] + STEP
        inside = (time >= start) & (time < stop)
        vlna[inside] = target + (level - target) * np.exp(-(time[inside] - start) / TAU)
        level = vlna[inside][-1]
        cmp_out[inside & (time >= cmp_high)] = SUPPLY
        for k in range(5):
            bits[k][inside] = SUPPLY * ((code >> k) & 1)
    done = np.where(time >= done_at, SUPPLY, 0.0)
    columns = []
    for vector in [vlna, cmp_out] + bits + [done]:
        columns += [time, vector]
    np.savetxt(path, np.column_stack(columns))
    return path


def run(path, *extra):
    return subprocess.run([sys.executable, SCRIPT, str(path), *extra], capture_output=True, text=True)


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def settle_us(step_v):
    return TAU * math.log(abs(step_v) / 1e-3) * 1e6


@pytest.mark.parametrize("steps", [(0.05, 0.02), (0.02, 0.05)], ids=["larger first", "larger second"])
def test_worst_trial_in_both_orders(tmp_path, steps):
    first, second = steps
    trials = [(0.85e-6, 16, 0.90, 1.5e-6), (3.85e-6, 8, 0.90 - first, 4.35e-6),
              (6.85e-6, 12, 0.90 - first + second, 7.05e-6)]
    result = run(waves(tmp_path / "w.txt", trials, 9.85e-6))
    assert result.returncode == 0, result.stderr
    printed = figures(result.stdout)
    assert printed["vlna_step_settle_us"] == pytest.approx(settle_us(max(steps)), abs=0.005)
    # CMP's last change in each trial, counted from the trial's start: 0.65, 0.5 and 0.2 us
    assert printed["cmp_answer_us"] == pytest.approx(0.65, abs=0.002)
    assert printed["done_us"] == pytest.approx(9.75, abs=0.002)
    rows = [line.split() for line in result.stdout.splitlines() if line[:1].isdigit()]
    assert [int(row[1]) for row in rows] == [16, 8, 12]


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "can't read" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = waves(tmp_path / "w.txt", [(0.85e-6, 16, 0.9, 1.5e-6)], 3.85e-6)
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(" ", " x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(path)
    assert result.returncode != 0
    assert "can't read" in result.stderr


def test_wrong_columns_fail(tmp_path):
    path = tmp_path / "w.txt"
    np.savetxt(path, np.zeros((10, 14)) + np.arange(10)[:, None])
    result = run(path)
    assert result.returncode != 0
    assert "14 columns" in result.stderr


def test_search_without_done_fails(tmp_path):
    path = waves(tmp_path / "w.txt", [(0.85e-6, 16, 0.9, 1.5e-6)], 50e-6)
    data = np.loadtxt(path)
    data = data[data[:, 0] < 40e-6]
    np.savetxt(path, data)
    result = run(path)
    assert result.returncode != 0
    assert "never rises" in result.stderr
