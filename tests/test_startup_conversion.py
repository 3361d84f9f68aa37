#------------------------------------------------------------------------------
# test_startup_conversion.py   Startup and conversion figures on known runs
#------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from measure import conversion, startup
from measure.spike_rate import MeasurementError

CASES = Path(__file__).parent / "cases"


#------------------------------------------------------------------------------
# Startup
#------------------------------------------------------------------------------

def test_startup_time_code_and_rate():
    values = startup.figures(CASES / "startup" / "startup_1u.txt")
    assert values["cal_time_us"] == pytest.approx(15.0, abs=1e-3)
    assert values["cal_code"] == 22
    assert values["cal_fail"] == 0
    # the short first period after done is left out
    assert values["error_pct"] == pytest.approx(2.0, abs=1e-3)
    # the same run read as a 2 uA pixel is 49 % slow
    assert startup.figures(CASES / "startup" / "startup_1u.txt", current=2e-6)["error_pct"] == pytest.approx(-49.0, abs=1e-3)


def test_startup_command_line_names_the_current(capsys):
    assert startup.main([str(CASES / "startup")]) == 0
    assert "error_1u_pct = 2 " in capsys.readouterr().out
    assert startup.main([str(CASES / "startup"), "--tables", "startup_*.txt", "--current", "5e-6"]) == 0
    assert "error_5u_pct = -79.6" in capsys.readouterr().out


def test_startup_without_done_fails(tmp_path):
    lines = (CASES / "startup" / "startup_1u.txt").read_text().split("\n")
    header = lines[0].split()
    done = header.index("v(done_a)")
    rows = [line.split() for line in lines[1:] if line.strip()]
    for row in rows:
        row[done] = "0.0"
    (tmp_path / "startup_1u.txt").write_text("\n".join([lines[0]] + ["  ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasurementError, match="never (rises|switches)"):
        startup.figures(tmp_path / "startup_1u.txt")
    assert startup.main([str(tmp_path)]) == 1


def test_startup_with_no_table_fails(tmp_path):
    assert startup.main([str(tmp_path)]) == 1


#------------------------------------------------------------------------------
# Conversion
#------------------------------------------------------------------------------

def test_conversion_levels_and_errors():
    fail, found = conversion.figures(CASES / "conversion" / "conversion.txt")
    errors = {name: error for name, _, error in found}
    assert fail == 0
    assert [name for name, _, _ in found] == ["1u", "5u", "1u", "10u", "100n"]
    assert errors["5u"] == pytest.approx(-2.0, abs=1e-3)
    assert errors["10u"] == pytest.approx(3.0, abs=1e-3)
    assert errors["100n"] == pytest.approx(-1.0, abs=1e-3)
    assert found[2][2] == pytest.approx(1.0, abs=1e-3)


def test_conversion_settling_at_100n_fails():
    with pytest.raises(MeasurementError, match="differ"):
        conversion.figures(CASES / "conversion_settling" / "conversion.txt")


def test_conversion_missing_table_fails(tmp_path):
    assert conversion.main([str(tmp_path)]) == 1


def test_level_finder_on_steps():
    times = [0, 1, 2, 2.1, 3, 4, 4.1, 5]
    current = [1, 1, 1, 5, 5, 5, 0.1, 0.1]
    assert [round(level, 3) for _, _, level in conversion.levels(times, current, min_length=0.5)] == [1, 5, 0.1]


def test_level_finder_drops_densely_sampled_ramps():
    # 1 uA for 2 us, a 100 ns ramp to 5 uA sampled every ns, then 5 uA for 2 us
    times = [k * 1e-7 for k in range(21)] + [2e-6 + k * 1e-9 for k in range(1, 101)] + [2.1e-6 + k * 1e-7 for k in range(1, 21)]
    current = [1e-6] * 21 + [1e-6 + 4e-6 * k / 100 for k in range(1, 101)] + [5e-6] * 20
    found = conversion.levels(times, current)
    assert [round(level * 1e6, 6) for _, _, level in found] == [1.0, 5.0]
    assert found[1][0] >= 2.09e-6
