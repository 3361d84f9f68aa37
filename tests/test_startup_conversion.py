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


#------------------------------------------------------------------------------
# Conversion windows after each step
#------------------------------------------------------------------------------

STEPS = CASES / "conversion_steps" / "conversion.txt"


def edited_table(tmp_path, change, source=STEPS):
    """Copy of a table with change(header, rows) applied, as its path."""
    lines = source.read_text().split("\n")
    header = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    header, rows = change(header, rows)
    path = tmp_path / "conversion.txt"
    path.write_text("\n".join(["  ".join(header)] + ["  ".join(row) for row in rows]) + "\n")
    return path


def scaled(name, factor):
    def change(header, rows):
        index = header.index(name)
        for row in rows:
            row[index] = f"{float(row[index]) * factor:.12e}"
        return header, rows
    return change


def test_conversion_reads_each_level_once_settled():
    # a window from the second spike would read 0.53, -1.73, 1.58, -1.37 and -0.98 %
    fail, found = conversion.figures(STEPS)
    assert fail == 0
    assert [name for name, _, _ in found] == ["1u", "5u", "1u", "10u", "100n"]
    for (_, _, error), expected in zip(found, [0.5, -2.0, 1.5, 3.0, -1.0]):
        assert error == pytest.approx(expected, abs=1e-3)
    assert found[3][1] == pytest.approx(10.3e6, rel=1e-5)


def test_conversion_prints_both_1u_levels(capsys):
    assert conversion.main([str(STEPS.parent)]) == 0
    out = capsys.readouterr().out
    assert "error_1u_pct = 0.500" in out
    assert "error_1u_pct = 1.500" in out
    assert "error_10u_pct = 3.0000" in out


def test_conversion_level_still_settling_at_its_end_fails():
    with pytest.raises(MeasurementError, match="differ"):
        conversion.figures(CASES / "conversion_unsettled" / "conversion.txt")
    assert conversion.main([str(CASES / "conversion_unsettled")]) == 1


def test_conversion_falling_edges_do_not_give_the_rate(tmp_path):
    # the spike widths take turns, so inverted spikes give unequal periods
    path = edited_table(tmp_path, scaled("v(spike)", -1.0))
    with pytest.raises(MeasurementError, match="differ"):
        conversion.figures(path)


def test_conversion_follows_the_recorded_current(tmp_path):
    _, found = conversion.figures(edited_table(tmp_path, scaled("i(vpix)", 2.0)))
    assert [name for name, _, _ in found] == ["2u", "10u", "2u", "20u", "200n"]
    assert found[1][2] == pytest.approx(-51.0, abs=1e-3)


def test_conversion_negative_pixel_current_fails(tmp_path):
    with pytest.raises(MeasurementError, match="pixel level"):
        conversion.figures(edited_table(tmp_path, scaled("i(vpix)", -1.0)))


def test_conversion_without_pixel_current_fails(tmp_path):
    def drop(header, rows):
        index = header.index("i(vpix)")
        return header[:index] + header[index + 1:], [row[:index] + row[index + 1:] for row in rows]
    with pytest.raises(MeasurementError, match="no column"):
        conversion.figures(edited_table(tmp_path, drop))


def test_conversion_garbled_table_fails(tmp_path):
    def garble(header, rows):
        rows[100][1] = rows[100][1].replace("e", "x", 1)
        return header, rows
    with pytest.raises(MeasurementError, match="not a number"):
        conversion.figures(edited_table(tmp_path, garble))


def test_conversion_without_done_fails(tmp_path):
    with pytest.raises(MeasurementError, match="never (rises|switches)"):
        conversion.figures(edited_table(tmp_path, scaled("v(done_a)", 0.0)))


def test_level_window_is_the_last_periods_before_the_level_ends():
    # first periods short, then 1 us, then faster spikes after the level
    edges = [0.1, 0.5, 1.2, 2.2, 3.2, 4.2, 5.2, 6.2, 6.4, 6.6]
    assert conversion.level_rate(edges, after=0.0, end=6.3, level=1e-6) == pytest.approx(1.0, rel=1e-12)


def test_level_window_leaves_out_the_first_period():
    edges = [0.1, 0.5, 1.5, 2.5, 3.5, 4.5]
    assert conversion.level_rate(edges, after=0.0, end=5.0, level=1e-6) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(MeasurementError, match="5 spikes .* 6 needed"):
        conversion.level_rate(edges[1:], after=0.0, end=5.0, level=1e-6)


def test_slow_level_needs_three_spikes_before_its_two_periods():
    edges = [1.0, 4.0, 14.0, 24.0, 34.0, 44.0]
    assert conversion.level_rate(edges, after=0.0, end=50.0, level=0.1e-6) == pytest.approx(0.1, rel=1e-12)
    with pytest.raises(MeasurementError, match="6 needed"):
        conversion.level_rate(edges[:-1], after=0.0, end=50.0, level=0.1e-6)
    # a slow level that is still settling
    with pytest.raises(MeasurementError, match="differ"):
        conversion.level_rate([1.0, 4.0, 14.0, 24.0, 34.0, 44.1], after=0.0, end=50.0, level=0.1e-6)
