# ----------------------------------------------------------------------------
# test_model_run.py  figures from the model bench's deck logs
# ----------------------------------------------------------------------------
import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

from model_run import DeckError, expand, parse_figures, run_deck  # noqa: E402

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


# ---------------------------------------------------------------- parameters and lines ahead of .control
DECK = """\
rctune test deck
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param gain = 1
rload out 0 1k
.control
op
.endc
.end
"""
ENV = {"SIGNOFF_DIR": "/tmp/run", "SIGNOFF_HEADER": "/tmp/header.spice", "SIGNOFF_NETLIST": "/tmp/cells.spice"}
SOURCE = "vin out 0 pwl(0 0 1e-06 1.2)"


def test_expand_puts_overrides_then_lines_ahead_of_control():
    """Fails on the lines ahead of the overrides, on either inside the
    .control block and on the deck's own .param after the override."""
    text = expand(DECK, ENV, {"gain": "2"}, [SOURCE, "cextra out 0 1p"])
    lines = text.splitlines()
    order = [lines.index(line) for line in (".param gain = 1", ".param gain = 2", SOURCE, "cextra out 0 1p",
                                            ".control")]
    assert order == sorted(order)
    assert lines[lines.index(".control") - 1] == "cextra out 0 1p"
    assert ".include /tmp/header.spice" in lines and ".include /tmp/cells.spice" in lines


def test_expand_takes_lines_without_overrides():
    """Fails on lines that are dropped when no parameter is overridden."""
    text = expand(DECK, ENV, {}, (line for line in [SOURCE]))
    lines = text.splitlines()
    assert lines.index(SOURCE) == lines.index(".control") - 1
    assert lines.count(SOURCE) == 1


def test_expand_without_additions_leaves_the_deck():
    assert expand(DECK, ENV, {}) == DECK.replace("$SIGNOFF_HEADER", ENV["SIGNOFF_HEADER"]).replace(
        "$SIGNOFF_NETLIST", ENV["SIGNOFF_NETLIST"])


def test_expand_lines_without_a_control_block_fail():
    with pytest.raises(DeckError, match=".control"):
        expand(DECK.replace(".control", "* no control"), ENV, {}, [SOURCE])


def test_run_deck_runs_the_added_lines(tmp_path, monkeypatch):
    """A divider driven by a source that only the added lines hold, scaled by
    the overridden parameter: 1.5 V x 2 halved."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    (tmp_path / "header.spice").write_text("* no models\n")
    (tmp_path / "cells.spice").write_text("* no cells\n")
    deck = tmp_path / "divider.sp"
    deck.write_text("""\
rctune divider
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param gain = 1
rtop in out 1k
rbottom out 0 1k
.control
op
let half = v(out)
echo "half_v = $&half"
.endc
.end
""")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "runs"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    figures, folder = run_deck(str(deck), params={"gain": 2}, lines=["vin in 0 {1.5 * gain}"], folder="divider")
    assert figures == {"half_v": pytest.approx(1.5, rel=1e-6)}
    assert folder == str(tmp_path / "runs" / "divider")
    assert "vin in 0 {1.5 * gain}" in (tmp_path / "runs" / "divider" / "run.sp").read_text().splitlines()
