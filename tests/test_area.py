# ----------------------------------------------------------------------------
# test_area.py  device-area estimate of the macro
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "area")
SCRIPT = os.path.join(ROOT, "doc", "macro_area.py")
sys.path.insert(0, os.path.join(ROOT, "doc"))

from macro_area import AreaError, estimate, kit_cell_areas, read_subckts  # noqa: E402

LEF = os.path.join(CASES, "cells.lef")


def total(netlist, top):
    totals = estimate(top, read_subckts([os.path.join(CASES, netlist)]), kit_cell_areas(LEF), blocks=())
    return {kind: sum(block[kind] for block in totals.values()) for kind in ("MIM", "rppd", "MOS", "cells")}


# ---------------------------------------------------------------- known netlist
def test_small_netlist_area():
    # MIM 6 x 10 x 10, rppd 2.8 x 20, MOS 3 x 2, cells 1.44 x 3.78 + 1.92 x 3.78
    kinds = total("small.spice", "area_top")
    assert kinds["MIM"] == pytest.approx(600.0)
    assert kinds["rppd"] == pytest.approx(56.0)
    assert kinds["MOS"] == pytest.approx(6.0)
    assert kinds["cells"] == pytest.approx(12.7008)
    assert sum(kinds.values()) == pytest.approx(674.7008)


# ---------------------------------------------------------------- refused inputs
def test_unknown_model_fails():
    with pytest.raises(AreaError, match="rhigh"):
        total("unknown_model.spice", "area_unknown")


def test_unknown_model_exits_non_zero():
    result = subprocess.run([sys.executable, SCRIPT, "--lef", LEF, "--top", "area_unknown",
                             "--netlist", os.path.join(CASES, "unknown_model.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "rhigh" in result.stderr


def test_missing_netlist_fails():
    with pytest.raises(AreaError):
        read_subckts([os.path.join(CASES, "absent.spice")])
