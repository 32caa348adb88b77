import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from dablna import measure
from test_noise import write_noise
from test_wrdata import put_nan

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.linspace(5e9, 11e9, 37)


@pytest.fixture
def run_folder(tmp_path):
    write_noise(tmp_path, np.full_like(FREQUENCY, 2.0), frequency=FREQUENCY)
    return tmp_path


def test_folder_from_signoff_dir(run_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(run_folder))
    assert measure.main(["noise"]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0] == f"nf_max_db = {10 * np.log10(2):.6g}"


def test_folder_defaults_to_here(run_folder, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.chdir(run_folder)
    assert measure.main(["noise"]) == 0


def test_nan_fails(run_folder, capsys):
    put_nan(run_folder / "noise.dat")
    assert measure.main(["noise", str(run_folder)]) == 1
    out, err = capsys.readouterr()
    assert out == "" and "not a number" in err and len(err.splitlines()) == 1


def test_unknown_bench_fails():
    with pytest.raises(SystemExit) as stop:
        measure.main(["nothing"])
    assert stop.value.code != 0


def test_module_entry_point(run_folder):
    result = subprocess.run([sys.executable, "-m", "dablna.measure", "noise", str(run_folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0 and result.stdout.startswith("nf_max_db = ")
    (run_folder / "noise.dat").unlink()
    result = subprocess.run([sys.executable, "-m", "dablna.measure", "noise", str(run_folder)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
