#------------------------------------------------------------------------------
# test_transfer.py   Transfer figures on a folder of known runs
#------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from measure import transfer
from measure.spike_rate import MeasurementError

CASES = Path(__file__).parent / "cases" / "transfer"


def test_known_rates_give_known_figures():
    values = transfer.figures(transfer.rates(CASES))
    assert values["error_1u_mid_pct"] == pytest.approx(-5.0, abs=1e-3)
    assert values["reach_below_pct"] == pytest.approx(15.0, abs=1e-3)
    assert values["reach_above_pct"] == pytest.approx(25.0, abs=1e-3)
    # Q = I / f against 2 uA / 1.9 MHz
    assert values["q_flat_1u_pct"] == pytest.approx((1 / 0.95 / (2 / 1.9) - 1) * 100, abs=1e-3)
    assert values["q_flat_5u_pct"] == pytest.approx((5 / 4.85 / (2 / 1.9) - 1) * 100, abs=1e-3)
    assert values["q_flat_100n_pct"] == pytest.approx((0.1 / 0.0931 / (2 / 1.9) - 1) * 100, abs=1e-3)
    assert values["q_2u_pc"] == pytest.approx(2 / 1.9, rel=1e-6)


def test_missing_run_fails(tmp_path):
    for path in CASES.glob("*.txt"):
        shutil.copy(path, tmp_path)
    (tmp_path / "transfer_c0_2u.txt").unlink()
    with pytest.raises(MeasurementError, match="cannot read"):
        transfer.rates(tmp_path)
    assert transfer.main([str(tmp_path)]) == 1


def test_command_line_prints_every_figure(capsys):
    assert transfer.main([str(CASES)]) == 0
    out = capsys.readouterr().out
    for name in ("error_1u_mid_pct", "reach_below_pct", "reach_above_pct", "q_flat_100n_pct"):
        assert f"{name} = " in out


def test_runt_reset_period_fails(tmp_path):
    for path in CASES.glob("*.txt"):
        shutil.copy(path, tmp_path)

    # the third spike of code 63 comes 20 % of a period early, as after a runt reset
    path = tmp_path / "transfer_c63_2u.txt"
    lines = path.read_text().splitlines()
    rows = [[float(word) for word in line.split()] for line in lines[1:]]
    rises = [index for index in range(1, len(rows)) if rows[index][1] > 0.9 and rows[index - 1][1] < 0.9]
    period = rows[rises[3]][0] - rows[rises[2]][0]
    for row in rows[rises[2] - 1:rises[3] - 1]:
        row[0] -= 0.2 * period
    path.write_text("\n".join([lines[0]] + ["  ".join(f"{value:.8e}" for value in row) for row in rows]) + "\n")

    with pytest.raises(MeasurementError, match="differ"):
        transfer.rates(tmp_path)
