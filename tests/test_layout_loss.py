import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))

import layout_loss  # noqa: E402

EXTRACTED = """* extracted
.subckt lna_core s1 d1 vss
X0 d1 x s1 vss sg13_lv_nmos w=8u l=0.13u
C0 d1 x 7.0e-15
C1 d1 vss 2.0e-15
C2 g1 vss 1.0e-14
.ends
.subckt out_buf d1 rf_out vss
C0 d1 vss 3.0e-15
.ends
"""


def test_wiring_sums_each_net_of_one_cell(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    totals, pairs = layout_loss.wiring(path, "lna_core")
    assert totals["d1"] == pytest.approx(9.0)
    assert totals["g1"] == pytest.approx(10.0)
    assert pairs[("d1", "x")] == pytest.approx(7.0)
    assert layout_loss.wiring(path, "out_buf")[0]["d1"] == pytest.approx(3.0)


def test_a_cell_without_wiring_is_an_error(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    with pytest.raises(layout_loss.LossError):
        layout_loss.wiring(path, "lna_tail")


def test_the_coupling_mims_are_read_from_the_cells():
    for cell, name in layout_loss.MIMS:
        top, bottom, width, length = layout_loss.mim(cell, name)
        assert {top, bottom} <= set(layout_loss.PLATE_NODES)
        assert width > 0 and length > 0
