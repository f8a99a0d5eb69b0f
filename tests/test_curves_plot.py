"""Known answers and bad inputs for the datasheet curves' reduction."""
import importlib.util
import shutil
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
spec = importlib.util.spec_from_file_location("curves_plot", ROOT / "bench" / "curves_plot.py")
curves_plot = importlib.util.module_from_spec(spec)
spec.loader.exec_module(curves_plot)


# two-tone intercept

def test_intercept_known_answer():
    table = curves_plot.load_table(CASES / "curves_twotone.txt", 3, 3)
    iip3, oip3 = curves_plot.intercept(table)
    assert iip3 == pytest.approx(-20.0, abs=0.01)
    assert oip3 == pytest.approx(0.0, abs=0.01)


def test_intercept_ignores_row_order():
    table = curves_plot.load_table(CASES / "curves_twotone.txt", 3, 3)
    iip3, _ = curves_plot.intercept(table[::-1])
    assert iip3 == pytest.approx(-20.0, abs=0.01)


def test_intercept_follows_gain_and_third_order():
    # 10 dB of gain and IIP3 at -12 dBm: third = 10 + 3 pin + 24
    power = np.array([-70.0, -65.0, -60.0])
    table = np.column_stack([power, power + 10, 3 * power + 34])
    iip3, oip3 = curves_plot.intercept(table)
    assert iip3 == pytest.approx(-12.0, abs=0.01)
    assert oip3 == pytest.approx(-2.0, abs=0.01)


def test_swapped_columns_fail():
    table = curves_plot.load_table(CASES / "curves_twotone.txt", 3, 3)
    with pytest.raises(SystemExit):
        curves_plot.intercept(table[:, [0, 2, 1]])


def test_compressed_rows_fail():
    table = curves_plot.load_table(CASES / "curves_twotone.txt", 3, 3)
    with pytest.raises(SystemExit):
        curves_plot.intercept(table[-2:])


def test_garbled_twotone_table_fails(tmp_path):
    path = tmp_path / "twotone.txt"
    path.write_text("-60 -40 -120\n-55 -35 x\n-50 -30 -90\n")
    with pytest.raises(SystemExit):
        curves_plot.load_table(path, 3, 3)


def test_short_row_fails(tmp_path):
    path = tmp_path / "twotone.txt"
    path.write_text("-60 -40 -120\n-55 -35\n-50 -30 -90\n")
    with pytest.raises(SystemExit):
        curves_plot.load_table(path, 3, 3)


def test_missing_twotone_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        curves_plot.main([str(tmp_path), str(tmp_path), "--twotone", str(tmp_path / "absent.txt")])


# worst, least and greatest

def test_worst_in_band_ignores_points_outside():
    frequency = np.array([2.30, 2.40, 2.44, 2.48, 2.60])
    rising = np.array([-3.0, -15.0, -12.0, -9.0, -2.0])
    assert curves_plot.worst_in_band(frequency, rising, 2.40, 2.48) == (-9.0, 2.48)
    falling = np.array([-2.0, -9.0, -12.0, -15.0, -3.0])
    assert curves_plot.worst_in_band(frequency, falling, 2.40, 2.48) == (-9.0, 2.40)


def test_span_in_both_orders():
    where = [0, 27, 50]
    assert curves_plot.span([116.0, 150.0, 182.0], where) == ((116.0, 0), (182.0, 50))
    assert curves_plot.span([182.0, 150.0, 116.0], where) == ((116.0, 50), (182.0, 0))


def test_spread_from_reference_in_both_orders():
    levels = [-6, -3, 0, 3, 6]
    below = [23.0, 24.8, 25.3, 25.5, 25.6]
    assert curves_plot.spread_from_reference(levels, below) == pytest.approx((2.3, -6))
    above = [25.0, 25.2, 25.3, 24.9, 22.0]
    assert curves_plot.spread_from_reference(levels, above) == pytest.approx((3.3, 6))


def test_spread_needs_the_reference_point():
    with pytest.raises(SystemExit):
        curves_plot.spread_from_reference([-6, -3, 3], [24.0, 25.0, 25.0])


# logs

def test_trim_log_rows():
    log = CASES / "curves_trim.log"
    keys = ["code", "temp", "current_ua"]
    trimmed = curves_plot.tagged_lines(log, "curve trimmed", keys)
    untrimmed = curves_plot.tagged_lines(log, "curve untrimmed", keys)
    assert trimmed.shape == (3, 3) and untrimmed.shape == (3, 3)
    assert trimmed[0].tolist() == [15, 0, 116.01]
    assert untrimmed[2].tolist() == [16, 50, 193.167]
    assert curves_plot.printed_value(log, "i_lna_mid_ua") == pytest.approx(159.873)


def test_garbled_trim_log_fails():
    with pytest.raises(SystemExit):
        curves_plot.tagged_lines(CASES / "curves_trim_garbled.log", "curve trimmed", ["temp", "current_ua"])


def test_unprinted_value_fails():
    with pytest.raises(SystemExit):
        curves_plot.printed_value(CASES / "curves_trim.log", "cg_db")


def test_missing_log_fails(tmp_path):
    with pytest.raises(SystemExit):
        curves_plot.current_sweep(tmp_path, "tt")


# a whole run folder

def write_run(run):
    lo = run / "spec/curve_lolevel/tt"
    lo.mkdir(parents=True)
    lines = [f"curve lo_dbm {level} cg_db {gain} i_pair_ua 50 vblo_v 0.3 vgs_peak_v 0.5 vgd_peak_v 0.7"
             for level, gain in [(-6, 24.0), (-3, 25.0), (0, 25.3), (3, 25.4), (6, 25.1)]]
    (lo / "run.log").write_text("\n".join(lines) + "\n")
    for temp, gain in [(0, 25.9), (27, 25.3), (50, 24.8)]:
        folder = run / f"spec/curve_temp/tt_temp_{temp}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"cg_db = {gain}\nsupply_ua = 350.2\nrun_temp = {temp}\n")
    frequency = np.linspace(2.0e9, 3.0e9, 201)
    for corner, centre in [("tt", 2.44e9), ("ss_cold", 2.40e9), ("ff_hot", 2.50e9)]:
        folder = run / f"spec/curve_match/{corner}"
        folder.mkdir(parents=True)
        s11 = -3 - 15 * np.exp(-(((frequency - centre) / 0.1e9) ** 2))
        np.savetxt(folder / "s11.txt", np.column_stack([frequency, s11]))
        trim = run / f"spec/curve_trim/{corner}"
        trim.mkdir(parents=True)
        shutil.copy(CASES / "curves_trim.log", trim / "run.log")


def test_whole_run(tmp_path, capsys):
    run = tmp_path / "run"
    write_run(run)
    images = tmp_path / "img"
    curves_plot.main([str(run), str(images)])
    for name in ["curve_gain.png", "curve_s11.png", "curve_lna_current.png"]:
        assert (images / name).stat().st_size > 1000
    summary = capsys.readouterr().out
    assert "largest distance from 0 dBm 1.30 dB at -6 dBm" in summary
    # ff_hot's dip sits at 2.50 GHz, so its band edge at 2.40 GHz is the worst
    worst = -3 - 15 * np.exp(-1.0)
    assert f"| S11, ff_hot | worst in band {worst:.2f} dB at 2.400 GHz" in summary
    assert "| LNA current, tt, untrimmed (code 16) | 159.9 uA at 27 C, least 125.0 uA at 0 C" in summary


def test_run_with_a_temperature_mislabelled_fails(tmp_path):
    run = tmp_path / "run"
    write_run(run)
    (run / "spec/curve_temp/tt_temp_50/run.log").write_text("cg_db = 24.8\nsupply_ua = 350\nrun_temp = 27\n")
    with pytest.raises(SystemExit):
        curves_plot.main([str(run), str(tmp_path / "img")])


def test_run_without_a_temperature_fails(tmp_path):
    run = tmp_path / "run"
    write_run(run)
    shutil.rmtree(run / "spec/curve_temp/tt_temp_0")
    with pytest.raises(SystemExit):
        curves_plot.main([str(run), str(tmp_path / "img")])


def test_lo_sweep_short_of_a_level_fails(tmp_path):
    run = tmp_path / "run"
    write_run(run)
    log = run / "spec/curve_lolevel/tt/run.log"
    log.write_text("\n".join(log.read_text().splitlines()[:4]) + "\n")
    with pytest.raises(SystemExit):
        curves_plot.lo_sweep(run)


def test_void_run_fails(tmp_path):
    run = tmp_path / "run"
    write_run(run)
    log = run / "spec/curve_lolevel/tt/run.log"
    log.write_text(log.read_text() + "Error: vblo, the IF common mode or VLNA still moves across a window\n")
    with pytest.raises(SystemExit):
        curves_plot.lo_sweep(run)


def test_run_without_a_corner_fails(tmp_path):
    run = tmp_path / "run"
    write_run(run)
    shutil.rmtree(run / "spec/curve_match/ss_cold")
    with pytest.raises(SystemExit):
        curves_plot.main([str(run), str(tmp_path / "img")])


def test_twotone_plot(tmp_path, capsys):
    curves_plot.main([str(tmp_path), str(tmp_path), "--twotone", str(CASES / "curves_twotone.txt")])
    assert (tmp_path / "curve_iip3.png").stat().st_size > 1000
    assert "IIP3 -20.00 dBm" in capsys.readouterr().out


# the transistors' two-tone record beside the model's

def test_twotone_plot_with_transistors(tmp_path, capsys):
    curves_plot.main([str(tmp_path), str(tmp_path), "--twotone", str(CASES / "curves_twotone.txt"),
                      "--transistor", str(CASES / "twotone_known.txt")])
    size = (tmp_path / "curve_iip3.png").stat().st_size
    assert 1000 < size < 100_000
    summary = capsys.readouterr().out
    assert "IIP3 -20.00 dBm" in summary
    assert "| transistor two-tone, tt | IIP3 lower -14.00 dBm, upper -17.00 dBm, mean -15.50 dBm; " \
           "model less mean -4.50 dB |" in summary


def test_transistor_record_without_tt_fails(tmp_path):
    record = tmp_path / "twotone.txt"
    record.write_text((CASES / "twotone_known.txt").read_text().replace(" tt ", " ss_cold "))
    with pytest.raises(SystemExit):
        curves_plot.main([str(tmp_path), str(tmp_path), "--twotone", str(CASES / "curves_twotone.txt"),
                          "--transistor", str(record)])


def test_garbled_transistor_record_fails(tmp_path):
    record = tmp_path / "twotone.txt"
    record.write_text((CASES / "twotone_known.txt").read_text().replace("-68.550", "x"))
    with pytest.raises(SystemExit):
        curves_plot.main([str(tmp_path), str(tmp_path), "--twotone", str(CASES / "curves_twotone.txt"),
                          "--transistor", str(record)])


def test_missing_transistor_record_fails(tmp_path):
    with pytest.raises(SystemExit):
        curves_plot.main([str(tmp_path), str(tmp_path), "--twotone", str(CASES / "curves_twotone.txt"),
                          "--transistor", str(tmp_path / "absent.txt")])


def test_transistor_record_alone_fails(tmp_path):
    with pytest.raises(SystemExit):
        curves_plot.main([str(tmp_path), str(tmp_path), "--transistor", str(CASES / "twotone_known.txt")])
