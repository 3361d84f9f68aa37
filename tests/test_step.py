#------------------------------------------------------------------------------
# test_step.py   Step periods on known settling runs
#------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from measure import step
from measure.spike_rate import MeasurementError

CASES = Path(__file__).parent / "cases"
STEPS = CASES / "conversion_steps" / "conversion.txt"


def test_first_periods_after_each_step():
    values, rows = step.figures(STEPS)

    # period k + 1 of a level is T * (1 + offset * ratio**(k - 1)), T at the final error
    assert values["step_5u_period2_error_pct"] == pytest.approx((0.98 / 0.90 - 1) * 100, abs=1e-3)
    assert values["step_5u_period3_error_pct"] == pytest.approx((0.98 / 0.99 - 1) * 100, abs=1e-3)
    assert values["step_10u_period2_error_pct"] == pytest.approx((1.03 / 1.10 - 1) * 100, abs=1e-3)
    assert values["step_100n_period2_error_pct"] == pytest.approx((0.99 / 0.70 - 1) * 100, abs=1e-3)
    assert values["settled_5u_error_pct"] == pytest.approx(-2.0, abs=1e-3)
    assert values["settled_100n_error_pct"] == pytest.approx(-1.0, abs=1e-3)

    # period 1 spans the step, from the last 1 uA spike to the first 5 uA one
    first = [row for row in rows if row[0] == pytest.approx(5e-6) and row[1] == 1][0]
    assert first[2] == pytest.approx(0.02e-6, abs=1e-9)
    assert 0.02e-6 < first[3] < 1.1e-6


def test_level_before_done_is_left_out():
    values, _ = step.figures(STEPS)
    assert [name for name in values if name.startswith("settled_")] == [
        "settled_5u_error_pct", "settled_1u_error_pct", "settled_10u_error_pct", "settled_100n_error_pct"]


def test_periods_take_spikes_in_order():
    edges = [1.0, 2.0, 3.5, 4.0, 4.25, 4.375]
    assert step.first_periods(edges, 3.0, 5.0, count=3) == [(3.5, 1.5), (4.0, 0.5), (4.25, 0.25)]
    with pytest.raises(MeasurementError, match="no spike before"):
        step.first_periods(edges, 0.5, 5.0)
    with pytest.raises(MeasurementError, match="needed"):
        step.first_periods(edges, 4.1, 5.0, count=3)


def test_command_writes_table(tmp_path, capsys):
    shutil.copy(STEPS, tmp_path / "step.txt")
    assert step.main([str(tmp_path)]) == 0
    assert "settled_10u_error_pct = 3.0000" in capsys.readouterr().out
    lines = (tmp_path / "step_periods.txt").read_text().split("\n")
    assert lines[1].split() == ["level_a", "period", "end_after_step_s", "period_s", "error_pct"]
    assert len([line for line in lines[2:] if line.strip()]) == 4 * step.FIRST_PERIODS


def test_missing_or_garbled_table_fails(tmp_path):
    assert step.main([str(tmp_path)]) == 1
    text = STEPS.read_text().split("\n")
    text[50] = text[50].replace("e-", "x-", 1)
    (tmp_path / "step.txt").write_text("\n".join(text))
    assert step.main([str(tmp_path)]) == 1
