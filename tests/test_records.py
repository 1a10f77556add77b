import statistics
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import mismatch_share  # noqa: E402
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


def test_share_parses_a_spread_line_with_settings():
    line = ("ac ss_cold mode_high=0.0 mode_medium=0.0 mismatch: idd_op_ma=1.1494..1.2661(sigma 0.0384), "
            "gain_db=15.755..16.814(sigma 0.343), buf_db=-3.0261")
    match = mismatch_share.SPREAD.match(line)
    assert match and match.group(2) == "ss_cold"
    found = {name: (low, high, sigma) for name, low, high, sigma in mismatch_share.SIGMA.findall(match.group(3))}
    assert found["gain_db"] == ("15.755", "16.814", "0.343")
    assert found["buf_db"] == ("-3.0261", "", "")


def test_share_groups_keep_only_their_devices():
    xna = mismatch_share.GROUPS["XNA"]
    assert mismatch_share.keeps(xna, "bias_ref", "XNA", "sg13_lv_nmos")
    assert not mismatch_share.keeps(xna, "bias_ref", "XNB1", "sg13_lv_nmos")
    assert not mismatch_share.keeps(xna, "lna_core", "XNA", "sg13_lv_nmos")
    assert mismatch_share.keeps(mismatch_share.GROUPS["passives"], "lna_core", "XRL1", "rppd")
    assert not mismatch_share.keeps(mismatch_share.GROUPS["passives"], "lna_core", "XM1", "sg13_lv_nmos")


def test_share_marks_the_other_devices(tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    for cell in mismatch_share.CELLS:
        (source / f"{cell}.spice").write_text(
            f".subckt {cell} a b\nXNA a a b b sg13_lv_nmos w=1u l=1u ; kept\n"
            "XNB1 a a b b sg13_lv_nmos w=1u l=1u ; dropped\n.ends\n")
    mismatch_share.write_cells(mismatch_share.GROUPS["XNA"], tmp_path / "out", source)
    text = (tmp_path / "out/bias_ref.spice").read_text().splitlines()
    assert "mm_ok" not in text[1]
    assert text[2].startswith("XNB1 a a b b sg13_lv_nmos w=1u l=1u mm_ok=0 ;")
    assert "mm_ok=0" in (tmp_path / "out/lna_core.spice").read_text().splitlines()[1]
