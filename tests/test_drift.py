#------------------------------------------------------------------------------
# test_drift.py   Drift figures on known runs
#------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from measure import drift
from measure.spike_rate import MeasurementError

CASES = Path(__file__).parent / "cases"


def test_drift_codes_and_errors():
    values = drift.figures(CASES / "drift")
    assert values["code_cold"] == 20
    assert values["code_hot"] == 41
    # the code found cold runs hot, and the reverse
    assert values["error_100n_hot_pct"] == pytest.approx(-3.0, abs=1e-3)
    assert values["error_1u_hot_pct"] == pytest.approx(2.0, abs=1e-3)
    assert values["error_5u_hot_pct"] == pytest.approx(1.0, abs=1e-3)
    assert values["error_100n_cold_pct"] == pytest.approx(1.0, abs=1e-3)
    assert values["error_1u_cold_pct"] == pytest.approx(-2.5, abs=1e-3)
    assert values["rate_5u_cold_hz"] == pytest.approx(5.175e6, rel=1e-5)


def test_drift_worst_in_either_run_and_sign():
    assert drift.figures(CASES / "drift")["error_worst_pct"] == pytest.approx(3.5, abs=1e-3)
    assert drift.figures(CASES / "drift_first")["error_worst_pct"] == pytest.approx(-3.5, abs=1e-3)


def test_drift_calibration_with_fail_fails():
    with pytest.raises(MeasurementError, match="FAIL"):
        drift.figures(CASES / "drift_fail")


def test_drift_held_code_must_be_the_code_found():
    with pytest.raises(MeasurementError, match="code 21 held, 20 found"):
        drift.figures(CASES / "drift_code")


def test_drift_missing_table_fails(tmp_path):
    shutil.copy(CASES / "drift" / "drift_cal_cold.txt", tmp_path)
    shutil.copy(CASES / "drift" / "drift_run_cold.txt", tmp_path)
    assert drift.main([str(tmp_path)]) == 1


def test_drift_missing_fast_run_fails(tmp_path):
    for path in (CASES / "drift").glob("*.txt"):
        shutil.copy(path, tmp_path)
    (tmp_path / "drift_fast_cold.txt").unlink()
    with pytest.raises(MeasurementError, match="drift_fast_cold.txt"):
        drift.figures(tmp_path)


def test_drift_garbled_table_fails(tmp_path):
    for path in (CASES / "drift").glob("*.txt"):
        shutil.copy(path, tmp_path)
    lines = (tmp_path / "drift_fast_hot.txt").read_text().split("\n")
    lines[40] = lines[40].replace("e-", "x-", 1)
    (tmp_path / "drift_fast_hot.txt").write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="not a number"):
        drift.figures(tmp_path)
