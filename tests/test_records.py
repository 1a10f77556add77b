import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import records  # noqa: E402

LOWER = {"min": 12.0, "max": None, "stretch": False}
UPPER = {"min": None, "max": -10.0, "stretch": False}


# LIMITS

def test_lower_limit_judges_both_sides():
    assert records.meets(LOWER, 12.0)
    assert not records.meets(LOWER, 11.99)


def test_upper_limit_judges_both_sides():
    assert records.meets(UPPER, -10.5)
    assert not records.meets(UPPER, -9.5)


def test_bound_text():
    assert records.bound(LOWER) == "≥ 12"
    assert records.bound({"min": -1.0, "max": 1.0, "stretch": True}) == "≥ -1 and ≤ 1 (stretch)"


def test_rows_leave_out_samples_and_model():
    names = {row["name"] for row in records.rows()}
    assert "gain" in names and "iip3_two_tone" in names
    assert "gain_mismatch" not in names and "model_gain" not in names


# SAMPLE FILES

def write_values(folder, lines):
    path = folder / "spec" / "values.csv"
    path.parent.mkdir(parents=True)
    path.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))


def test_sample_values_keep_samples_only(case_dir):
    write_values(case_dir, ["gain,tt,16.7,dB,schematic", "gain,tt sample 2,15.0,dB,schematic",
                            "gain,tt sample 1,17.0,dB,schematic", "s11,tt sample 1,-20.0,dB,schematic"])
    values = records.sample_values(case_dir)
    assert values == {"gain": [15.0, 17.0], "s11": [-20.0]}
    assert statistics.fmean(values["gain"]) == pytest.approx(16.0)


def test_missing_values_file_fails(case_dir):
    with pytest.raises(records.RecordError):
        records.sample_values(case_dir)


def test_garbled_value_fails(case_dir):
    write_values(case_dir, ["gain,tt sample 1,sixteen,dB,schematic"])
    with pytest.raises(ValueError):
        records.sample_values(case_dir)
