import os
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "layout", "merge_parallel.py")
CASE = os.path.join(HERE, "cases", "merge_fingers.spice")
SCHEMATIC = os.path.join(HERE, "cases", "merge_fingers_schematic.spice")


def run(source, tmp_path, schematic=SCHEMATIC):
    out = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, str(source), str(schematic), str(out)],
                            capture_output=True, text=True)
    return result, out


def devices(path):
    found = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            params = dict(field.split("=") for field in fields[6:])
            found.append((fields[2], fields[1], fields[3], params))
    return found


def case_text():
    with open(CASE) as handle:
        return handle.read()


def test_fingers_share_out_over_the_schematic_devices(tmp_path):
    result, out = run(CASE, tmp_path)
    assert result.returncode == 0, result.stderr
    on_g = [device for device in devices(out) if device[0] == "g"]
    assert len(on_g) == 2
    for gate, drain, source, params in on_g:
        assert (drain, source) == ("a", "b")
        assert int(params["ng"]) == 2
        assert abs(float(params["w"]) - 4.8e-6) < 1e-12
        # two fingers are written b to a, so their as lands on a's side
        assert abs(float(params["ad"]) - 21e-12) < 1e-18
        assert abs(float(params["as"]) - 12e-12) < 1e-18
        assert abs(float(params["pd"]) - 32e-6) < 1e-12
        assert abs(float(params["ps"]) - 23e-6) < 1e-12
        assert params["pre_layout"] == "1"


def test_other_gate_stays_apart_and_dummy_goes(tmp_path):
    result, out = run(CASE, tmp_path)
    on_c = [device for device in devices(out) if device[0] == "c"]
    assert len(on_c) == 1 and int(on_c[0][3]["ng"]) == 1
    assert all(device[0] in ("c", "g") for device in devices(out))
    text = out.read_text()
    assert "X4 a c vss rsil" in text
    assert "Rfloat" not in text and "net_body" not in text
    # the body's capacitors land on vss, and one from the body to vss itself goes
    assert "Cw3 vss a 0.25e-15" in text and "Cw2" not in text
    assert "Cw0 a b 1.5e-15" in text and "Cw1 g vss 2.5e-15" in text
    assert text.rstrip().endswith(".ends pair")


def test_fingers_that_do_not_share_out_fail(tmp_path):
    source = tmp_path / "odd.spice"
    source.write_text(case_text().replace("X6 b g a vss", "X6 b c a vss"))
    result, out = run(source, tmp_path)
    assert result.returncode != 0
    assert "do not share out" in result.stderr


def test_garbled_inputs_fail(tmp_path):
    good = case_text()
    broken = {
        "no_width": good.replace(" w=2.4u l=0.25u pre_layout=0\nX1", " l=0.25u pre_layout=0\nX1"),
        "bad_number": good.replace("ad=1p pd=2u as=2p", "ad=1q pd=2u as=2p", 1),
        "no_ends": good.replace(".ends pair", ""),
        "no_devices": "* empty\n.subckt pair a\n.ends pair\n",
    }
    for name, text in broken.items():
        source = tmp_path / (name + ".spice")
        source.write_text(text)
        result, out = run(source, tmp_path)
        assert result.returncode != 0, name
    result, out = run(tmp_path / "missing.spice", tmp_path)
    assert result.returncode != 0
    result, out = run(CASE, tmp_path, schematic=tmp_path / "missing.spice")
    assert result.returncode != 0
    other = tmp_path / "other.spice"
    other.write_text(".subckt something a\n.ends\n")
    result, out = run(CASE, tmp_path, schematic=other)
    assert result.returncode != 0


def test_multiplier_counts_as_devices(tmp_path):
    schematic = tmp_path / "multiplier.spice"
    schematic.write_text(".subckt pair a b c vss\n"
                         "XM1 a g b vss sg13_lv_nmos w=2.4u l=0.25u ng=1 m=4\n"
                         "XM3 a c b vss sg13_lv_nmos w=2.4u l=0.25u ng=1 m=1\n"
                         ".ends\n")
    result, out = run(CASE, tmp_path, schematic=schematic)
    assert result.returncode == 0, result.stderr
    on_g = [device for device in devices(out) if device[0] == "g"]
    assert len(on_g) == 4
    for gate, drain, source, params in on_g:
        assert int(params["ng"]) == 1
        assert abs(float(params["w"]) - 2.4e-6) < 1e-12
