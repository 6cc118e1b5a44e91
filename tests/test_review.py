# ----------------------------------------------------------------------------
# test_review.py  noise budget and crossing scripts on known cases
# ----------------------------------------------------------------------------
import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
NOISE_CASES = os.path.join(CASES, "noise_budget")
CROSSING_CASES = os.path.join(CASES, "crossings")


def script(name, *arguments, temp="27"):
    env = dict(os.environ)
    env.pop("SIGNOFF_TEMP", None)
    if temp is not None:
        env["SIGNOFF_TEMP"] = temp
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", name), *arguments],
                          capture_output=True, text=True, cwd=ROOT, env=env)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        found[name] = float(value)
    return found


# ---------------------------------------------------------------- noise budget
def test_noise_budget_known_generators():
    """Generators of 25 (24 and 7 uV), 40, 20, 5 and 10 uV rms in five groups,
    2750 uV^2 in all, and a lone unit 1 % above 4kTR at 27 C."""
    result = script("noise_budget.py", os.path.join(NOISE_CASES, "known"))
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    expected = {"a_r1": (25.0, 22.727), "b_r3": (40.0, 58.182), "oa_pair": (20.0, 14.545),
                "master": (5.0, 0.909), "source": (10.0, 3.636)}
    for key, (uvrms, pct) in expected.items():
        assert found[f"{key}_uvrms"] == pytest.approx(uvrms, abs=1e-3)
        assert found[f"{key}_pct"] == pytest.approx(pct, abs=1e-3)
    grouped = [name for name in found if name.endswith("_pct") and name != "slave_rppd_flicker_pct"]
    assert sum(found[name] for name in grouped) == pytest.approx(100.0, abs=0.01)
    assert sum(1 for name in grouped if found[name] > 0) == len(expected)
    assert found["total_uvrms"] == pytest.approx(52.4404, abs=1e-4)
    assert found["sum_uvrms"] == pytest.approx(52.4404, abs=1e-4)
    assert found["generators"] == 8
    assert found["devices_corrected"] == 0
    assert found["slave_units"] == 2 and found["slave_units_thermal"] == 2
    assert found["slave_rppd_flicker_pct"] == pytest.approx(100 * 49 / 2750, abs=1e-4)
    assert found["unit_thermal_ratio"] == pytest.approx(1.01, abs=1e-4)


def test_noise_budget_tables():
    result = script("noise_budget.py", "--rst", os.path.join(NOISE_CASES, "known"))
    assert result.returncode == 0, result.stderr
    assert re.search(r"^total \(inoise_total\)\s+52\.44\s+100\.00$", result.stdout, re.MULTILINE)
    assert re.search(r"^biquad B R3\s+40\.00\s+58\.18$", result.stdout, re.MULTILINE)


@pytest.mark.parametrize("case", ["garbled_value", "short_values", "wrong_total", "missing_raw"])
def test_noise_budget_bad_input_fails(case):
    result = script("noise_budget.py", os.path.join(NOISE_CASES, case))
    assert result.returncode != 0
    assert "total_uvrms" not in result.stdout


def test_noise_budget_without_temperature_fails():
    result = script("noise_budget.py", os.path.join(NOISE_CASES, "known"), temp=None)
    assert result.returncode != 0
    assert "unit_thermal_ratio" not in result.stdout


# ---------------------------------------------------------------- crossings
def crossings(tmp_path, runs=None):
    document = tmp_path / "crossings.rst"
    shutil.copy(os.path.join(CROSSING_CASES, "document.rst"), document)
    result = script("crossings.py", str(runs or os.path.join(CROSSING_CASES, "runs")), str(document))
    return result, document.read_text()


def table_rows(text, block):
    body = text.split(f".. begin {block}")[1].split(f".. end {block}")[0]
    lines = [line for line in body.splitlines() if line.strip() and not line.startswith("=")]
    return [re.split(r"\s{2,}", line.strip()) for line in lines[1:]]


def test_crossings_known_runs(tmp_path):
    result, text = crossings(tmp_path)
    assert result.returncode == 0, result.stderr
    rows = {row[2]: row for row in table_rows(text, "crossing table")}
    assert rows["(run)"][-1].startswith("failed, exit status 1")
    assert rows["ugf_a_mhz"][3:] == ["61.2", "40 MHz min", "opamp_a_ugf: met on the schematic"]
    assert rows["pm_a_deg"][3:] == ["52.5", "55 deg min", "opamp_a_pm: missed on the schematic"]
    assert rows["pm_cm_a_deg"][3:] == ["49.1", "45 deg min", "cmfb_a_pm: met on the schematic"]
    assert rows["op_fallbacks"][3:] == ["0", "no row"]
    for name, row in (("ugf_b_mhz", "opamp_b_ugf"), ("pm_b_deg", "opamp_b_pm"), ("pm_cm_b_deg", "cmfb_b_pm")):
        assert rows[name][3] == "none" and rows[name][-1] == f"{row}: no value"
    headroom = table_rows(text, "headroom table")
    assert headroom == [["slow_cold", "vcm_v", "0.54"], ["slow_cold", "tail_margin_a_mv", "31.246"]]
    assert "and 5 table entries are failures" in " ".join(text.split())
    assert "# exit status 1" in text and "# exit status 0" in text


@pytest.mark.parametrize("first, second", [("2.5e+07", "1.3e+07"), ("1.3e+07", "2.5e+07")])
def test_crossings_repeated_figure_as_its_range(tmp_path, first, second):
    runs = tmp_path / "runs"
    shutil.copytree(os.path.join(CROSSING_CASES, "runs"), runs)
    log = runs / "loop.slow_lowrc" / "spec" / "loop" / "slow_lowrc" / "run.log"
    text = log.read_text().replace("fu = 2.5e+07", "fu = FIRST").replace("fu = 1.3e+07", "fu = SECOND")
    log.write_text(text.replace("FIRST", first).replace("SECOND", second))
    result, text = crossings(tmp_path, runs)
    assert result.returncode == 0, result.stderr
    rows = {row[2]: row for row in table_rows(text, "crossing table")}
    assert rows["fu"][3] == "1.3e+07 to 2.5e+07 (2 values)"


def test_crossings_log_without_exit_status_fails(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(os.path.join(CROSSING_CASES, "runs"), runs)
    log = runs / "headroom.slow_cold.log"
    log.write_text(log.read_text().replace("exit status 0\n", ""))
    result, text = crossings(tmp_path, runs)
    assert result.returncode != 0
    assert text == open(os.path.join(CROSSING_CASES, "document.rst")).read()


def test_crossings_run_without_figures_is_a_failure(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(os.path.join(CROSSING_CASES, "runs"), runs)
    shutil.rmtree(runs / "loop.slow_lowrc")
    result, text = crossings(tmp_path, runs)
    assert result.returncode == 0, result.stderr
    rows = table_rows(text, "crossing table")
    assert rows[0][2:] == ["(run)", "none", "failed, exit status 1: no figures printed"]
    assert "and 5 table entries are failures" in " ".join(text.split())


def test_crossings_without_runs_fails(tmp_path):
    (tmp_path / "runs").mkdir()
    result, _ = crossings(tmp_path, tmp_path / "runs")
    assert result.returncode != 0
