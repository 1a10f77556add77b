import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import results_table  # noqa: E402

CELLS = """* The cells of bench ac
* bias_ref, extracted by Magic
.subckt bias_ref a b
.ends
* out_buf
.subckt out_buf a b
.ends
"""


def test_netlists_are_named_from_the_deck_not_the_values_column(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,tt,16.0,dB,schematic\n")
    deck = tmp_path / "ac" / "tt"
    deck.mkdir(parents=True)
    (deck / "cells.spice").write_text(CELLS)
    assert results_table.netlists(values) == "bias_ref extracted from their layouts; out_buf as schematics"


def test_netlists_without_a_deck_stop(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(SystemExit):
        results_table.netlists(values)


def test_condition_and_samples_are_kept_apart(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "tail_headroom,tt vdd=1.08,82.1,mV,layout\n"
                      "gain,tt sample 1,15.0,dB,schematic\n"
                      "gain,tt sample 2,14.0,dB,schematic\n")
    rows = results_table.load(values)
    assert rows["tail_headroom"]["at"] == {"vdd=1.08"}
    assert rows["gain"]["values"][("tt", "samples")] == [15.0, 14.0]
    assert results_table.cell([15.0, 14.0], True) == "14.00 (worst of 2)"


def test_missing_markers_stop():
    with pytest.raises(SystemExit):
        results_table.replace("no markers here", results_table.BEGIN, results_table.END, "", "README.md")


@pytest.mark.parametrize("figure, found", [("ac.gain_db", "transistors"), ("model.sensitivity_dbm", "model"),
                                           ("model.gain_delta_db", "model against transistors")])
def test_each_row_names_where_its_figure_comes_from(figure, found):
    assert results_table.source(figure) == found
