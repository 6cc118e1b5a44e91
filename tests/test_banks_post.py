# ----------------------------------------------------------------------------
# test_banks_post.py  bank B's step against bank A's in the master
# ----------------------------------------------------------------------------
import sys

import pytest

from synthetic import master_transient, write_table
from vectors import BENCHES, CLEAN_LOG, FALLBACK_LOG, run_post

sys.path.insert(0, BENCHES)

import banks_post  # noqa: E402
from measure import MeasureError  # noqa: E402

NS = 1e-9
STOP = 12.8e-6
PERIOD = 1.5e-6  # banks.sp: CLK high 0.5 us, low (the window) 1 us

# windows 1 to 8 of the banks deck: settle, word 0 and 16 with SW1 low, settle, word 16 and 0 with SW1 high;
# window 6 (not measured) charges past 500 ns, so its crossing must stay inside its own 1 us window
CHARGES_NS = [305.0, 301.5, 290.25, 283.5, 475.5, 681.0, 488.4, 294.4]
CHARGES = {"low_0": 283.5, "low_16": 475.5, "high_16": 488.4, "high_0": 294.4}


# ---------------------------------------------------------------- step ratio
def test_step_ratio_of_known_charges():
    """Bank B's step of 194 ns over bank A's 192 ns. Fails on the ratio
    inverted and on either pair's words swapped."""
    assert banks_post.step_ratio(CHARGES) == pytest.approx(194.0 / 192.0, rel=1e-12)


def test_step_ratio_with_a_falling_high_step():
    charges = dict(CHARGES, high_16=280.0)
    assert banks_post.step_ratio(charges) == pytest.approx(-14.4 / 192.0, rel=1e-12)


@pytest.mark.parametrize("low_16", [283.5, 280.0])
def test_step_ratio_without_a_low_step_fails(low_16):
    with pytest.raises(MeasureError, match="SW1 low"):
        banks_post.step_ratio(dict(CHARGES, low_16=low_16))


# ---------------------------------------------------------------- post script
def write_banks(folder, charges_ns=CHARGES_NS, stop=STOP, log=CLEAN_LOG):
    (folder / "run.log").write_text(log)
    decided = [True] * len(charges_ns)
    write_table(folder / "banks_tran.txt", master_transient([value * NS for value in charges_ns], decided, stop=stop,
                                                                    period=PERIOD))


def test_banks_post_script(tmp_path):
    """Fails on windows 3, 4, 6 and 7 (a window early) or 5, 6, 8 and 9, on
    windows 7 and 8 swapped and on the windows taken at the master deck's
    1 us period in place of the deck's 1.5 us."""
    write_banks(tmp_path)
    status, figures = run_post("banks_post.py", tmp_path)
    assert status == 0
    assert figures == {"charge_low_0_ns": pytest.approx(283.5, abs=1e-4),
                       "charge_low_16_ns": pytest.approx(475.5, abs=1e-4),
                       "charge_high_16_ns": pytest.approx(488.4, abs=1e-4),
                       "charge_high_0_ns": pytest.approx(294.4, abs=1e-4),
                       "step_ratio": pytest.approx(194.0 / 192.0, abs=1e-5)}


def test_banks_post_script_charge_past_500_ns(tmp_path):
    """Bank B at word 48, which the select fault gives at word 16 with SW1
    high, charges for about 680 ns at the slow corners: inside the deck's
    1 us window it is measured, where a 500 ns window would leave it out."""
    charges = list(CHARGES_NS)
    charges[6] = 681.0
    write_banks(tmp_path, charges)
    status, figures = run_post("banks_post.py", tmp_path)
    assert status == 0
    assert figures["charge_high_16_ns"] == pytest.approx(681.0, abs=1e-4)
    assert figures["step_ratio"] == pytest.approx((681.0 - 294.4) / 192.0, abs=1e-5)


@pytest.mark.parametrize("damage", ["missing", "no_log", "fallback", "garbled", "no_column", "short", "no_step"])
def test_banks_post_script_fails(tmp_path, damage):
    """The short run ends at 11.5 us, before window 8's crossing, and with no
    step word 16 charges with SW1 low as long as word 0."""
    charges = list(CHARGES_NS)
    if damage == "no_step":
        charges[4] = 283.5
    write_banks(tmp_path, charges, stop=11.5e-6 if damage == "short" else STOP,
                log=FALLBACK_LOG if damage == "fallback" else CLEAN_LOG)
    path = tmp_path / "banks_tran.txt"
    if damage == "missing":
        path.unlink()
    if damage == "no_log":
        (tmp_path / "run.log").unlink()
    if damage == "garbled":
        path.write_text(path.read_text().replace("e-07", "e-O7", 1))
    if damage == "no_column":
        path.write_text(path.read_text().replace("v(vddt)", "v(vdd)", 1))
    status, figures = run_post("banks_post.py", tmp_path)
    assert status != 0 and "step_ratio" not in figures
