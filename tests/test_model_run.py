# ----------------------------------------------------------------------------
# test_model_run.py  figures from the model bench's deck logs
# ----------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model_run import DeckError, parse_figures  # noqa: E402

LOG = """\
Circuit: rctune model start: whole master at one static word

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 2601
t_rel               =  1.180100e-05
i_a                 =  -2.108300e-03 from=  4.175400e-05 to=  4.575400e-05
charge_ns = 503.71
window_ns = 499.2
vos_mv = -0.8125
"""


# ---------------------------------------------------------------- known figures
def test_figures_read_back_unscaled():
    """Fails on any scaling of the values (every figure doubled)."""
    assert parse_figures(LOG) == {"t_rel": 1.1801e-05, "charge_ns": 503.71, "window_ns": 499.2, "vos_mv": -0.8125}


def test_lines_of_other_forms_are_not_figures():
    assert parse_figures("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n") == {}
    assert parse_figures("Note: Simulation executed from .control section\n") == {}


# ---------------------------------------------------------------- values that are not numbers
@pytest.mark.parametrize("line", ["charge_ns = failed", "window_ns = 499.2ns", "vos_mv = nan", "lag_a_mv = inf",
                                  "cal_ff_per_ns = $&cal"])
def test_figure_that_is_not_a_number_fails(line):
    """Fails if an unparsed value is skipped."""
    with pytest.raises(DeckError):
        parse_figures(LOG + line + "\n")
