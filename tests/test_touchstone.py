import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import touchstone  # noqa: E402

TOLERANCE_DB = 0.05


def printed_figures(stdout):
    for line in stdout.splitlines():
        match = re.match(r"^touchstone tt: (.*)$", line)
        if match:
            return {name: float(value) for name, _, value in
                    (item.partition("=") for item in match.group(1).split(", "))}
    return None


# ROUND TRIP

def test_file_matches_printed_figures(case_dir):
    # The schematics are simulated, so that the test needs no extraction and holds while a
    # layout trails its schematic.
    run = subprocess.run(["signoff", "sim", touchstone.CONFIG, "touchstone", "--corner", "tt", "--samples", "0",
                          "--schematic", "--out", str(case_dir / "runs")],
                         cwd=ROOT, capture_output=True, text=True)
    figures = printed_figures(run.stdout)
    assert figures, f"no result line from signoff sim:\n{run.stdout}{run.stderr}"

    path = touchstone.write(touchstone.run_folder(case_dir / "runs", "tt"), "tt", "low", case_dir)
    network = touchstone.load(path)
    s11_db, s21_db = touchstone.spot_db(network)
    assert s11_db == pytest.approx(figures["s11_db"], abs=TOLERANCE_DB)
    assert s21_db == pytest.approx(figures["s21_db"], abs=TOLERANCE_DB)

    comments = path.read_text().splitlines()
    for label in ("corner: tt", "mode: low", "DC blocks:", "commit:", "netlist:"):
        assert any(line.startswith(f"! {label}") for line in comments), label
    assert "lna_core schematic" in network.comments


# DAMAGED FILES

def sample_file(folder):
    frequency = np.linspace(touchstone.START_HZ, touchstone.STOP_HZ, touchstone.POINTS)
    rows = [f"{f / 1e9:.6g} 0.1 0.02 2.9 0.08 1e-5 1e-5 0.53 -0.003" for f in frequency]
    path = folder / "sample.s2p"
    path.write_text("! sample\n# GHz S RI R 50\n" + "\n".join(rows) + "\n")
    return path


def test_sample_file_loads(case_dir):
    network = touchstone.load(sample_file(case_dir))
    assert network.nports == 2 and len(network.f) == touchstone.POINTS


def test_garbled_field_fails(case_dir):
    path = sample_file(case_dir)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("2.9", "2.9x")
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(touchstone.TouchstoneError, match="not a readable Touchstone file"):
        touchstone.load(path)


def test_cut_off_rows_fail(case_dir):
    path = sample_file(case_dir)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-200]) + "\n")
    with pytest.raises(touchstone.TouchstoneError, match="frequency points"):
        touchstone.load(path)


def test_short_row_fails(case_dir):
    path = sample_file(case_dir)
    lines = path.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:5])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(touchstone.TouchstoneError, match="5 fields"):
        touchstone.load(path)
