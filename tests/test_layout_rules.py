import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
CASES = ROOT / "tests" / "layout_cases.py"


def klayout_python():
    python = os.environ.get("PYTHON_EXE")
    if not python:
        pytest.fail("PYTHON_EXE, the interpreter with the klayout module, is not set")
    return python


def run_rules(*paths):
    done = subprocess.run([klayout_python(), str(RULES), *map(str, paths)],
                          capture_output=True, text=True, check=False)
    figures = {}
    for line in done.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.split(".", 1)[1]] = value
    return done.returncode, figures


@pytest.fixture
def drawn(tmp_path):
    def draw(*options):
        path = tmp_path / f"{'_'.join(options)}.gds"
        subprocess.run([klayout_python(), str(CASES), str(path), *options], check=True)
        return path
    return draw


def test_clean_layout_passes_with_its_distances(drawn):
    code, figures = run_rules(drawn("clean"))
    assert code == 0
    assert float(figures["lu_b_tie_distance_um"]) == pytest.approx(13.0, abs=0.01)
    assert float(figures["metal1_space_wide_um"]) == pytest.approx(0.25)
    assert float(figures["metal3_space_wide_um"]) == pytest.approx(0.26)
    assert float(figures["metal2_space_10um_um"]) == pytest.approx(0.7)
    assert float(figures["topmetal2_space_wide_um"]) == pytest.approx(5.5)
    assert figures["metal4_space_wide_um"] == "none"
    assert all(value == "0" for name, value in figures.items() if name.endswith("_violations"))


def test_worst_space_in_either_order(drawn):
    for options in (("clean",), ("clean", "swapped")):
        _, figures = run_rules(drawn(*options))
        assert float(figures["metal1_space_wide_um"]) == pytest.approx(0.25)


def test_one_violation_of_each_rule(drawn):
    code, figures = run_rules(drawn("faulty"))
    assert code == 1
    assert float(figures["lu_b_tie_distance_um"]) == pytest.approx(30.0, abs=0.01)
    assert float(figures["metal1_space_wide_um"]) == pytest.approx(0.2)
    assert float(figures["metal4_space_wide_um"]) == pytest.approx(0.23)
    assert float(figures["metal2_space_10um_um"]) == pytest.approx(0.5)
    assert float(figures["topmetal2_space_wide_um"]) == pytest.approx(4.0)
    broken = {name: value for name, value in figures.items() if name.endswith("_violations") and value != "0"}
    assert broken == {"lu_b_violations": "1", "metal1_space_wide_violations": "1",
                      "metal4_space_wide_violations": "1", "metal2_space_10um_violations": "1",
                      "topmetal2_space_wide_violations": "1"}


def test_missing_or_garbled_layout_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout\n")
    assert run_rules(tmp_path / "absent.gds")[0] == 2
    assert run_rules(garbled)[0] == 2
