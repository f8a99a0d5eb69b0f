import json
import os
import shutil
import subprocess

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.join(HERE, "..")
DECK = os.path.join(ROOT, "layout", "wide_space.drc")
LAYOUT = os.path.join(ROOT, "layout", "rfcore.py")
FAULT = os.path.join(HERE, "faults", "lna_vss_strap_short.patch")


def kit_klayout():
    # a missing kit fails the test: the check cannot run without its rule table
    pdk_root = os.environ.get("PDK_ROOT")
    assert pdk_root, "PDK_ROOT is not set"
    return os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "klayout")


def kit_rules():
    return os.path.join(kit_klayout(), "tech", "drc", "rule_decks", "sg13g2_tech_default.json")


def check(gds, rules):
    return subprocess.run(["klayout", "-b", "-r", DECK, "-rd", "input=%s" % gds, "-rd", "rules=%s" % rules],
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def planted_core(tmp_path_factory):
    """The drawn core from a copy of layout/rfcore.py with the deliberate test bug applied."""
    tmp_path = tmp_path_factory.mktemp("planted")
    copy = tmp_path / "layout"
    copy.mkdir()
    shutil.copy(LAYOUT, copy / "rfcore.py")
    with open(FAULT) as patch:
        applied = subprocess.run(["patch", "-p1", "-d", str(tmp_path)], stdin=patch, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    gds = tmp_path / "rfcore.gds"
    env = dict(os.environ, KLAYOUT_PATH=kit_klayout())
    built = subprocess.run(["klayout", "-zz", "-rd", "gds=%s" % gds, "-rd", "png=%s" % (tmp_path / "rfcore.png"),
                            "-r", str(copy / "rfcore.py")], capture_output=True, text=True, env=env)
    assert built.returncode == 0 and gds.is_file(), built.stdout + built.stderr
    return gds


def test_planted_strap_gap_is_found_on_metal1_alone(planted_core):
    result = check(planted_core, kit_rules())
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    counts = dict(line.split() for line in lines if line and not line.startswith(" ") and ":" not in line)
    # one spot, reported from both of its sides
    assert counts["M1.e"] == "2"
    assert all(count == "0" for rule, count in counts.items() if rule != "M1.e")
    assert len(counts) == 10
    assert lines[-1] == "wide-line space: 2 markers"
    # the gap between the strap's end at 129.76 um and the pad's edge at 129.945 um
    markers = [line for line in lines if line.startswith("  M1.e")]
    assert all("129.76," in line and "129.945," in line for line in markers)


def test_a_missing_layout_fails(tmp_path):
    result = check(tmp_path / "none.gds", kit_rules())
    assert result.returncode != 0
    assert "wide-line space:" not in result.stdout


def test_a_rule_table_without_a_rule_fails(planted_core, tmp_path):
    with open(kit_rules()) as handle:
        values = json.load(handle)
    del values["drc_rules"]["Mn_e_w"]
    garbled = tmp_path / "rules.json"
    garbled.write_text(json.dumps(values))
    result = check(planted_core, garbled)
    assert result.returncode != 0
    assert "no Mn_e_w" in result.stdout + result.stderr
    assert "wide-line space:" not in result.stdout
