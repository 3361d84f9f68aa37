#------------------------------------------------------------------------------
# test_modes.py   Rates with a weight and a leak on known runs
#------------------------------------------------------------------------------

import shutil

import pytest

from measure import modes
from measure.spike_rate import MeasurementError
from test_startup_conversion import CASES

MODES = CASES / "modes"


def garble(folder, name, tmp_path, row=40, text="1.0e-6 nan"):
    """A copy of the case with one row replaced."""
    shutil.copytree(MODES / folder, tmp_path / folder)
    path = tmp_path / folder / name
    lines = path.read_text().split("\n")
    lines[row] = text
    path.write_text("\n".join(lines))
    return tmp_path / folder


#------------------------------------------------------------------------------
# Expected rate
#------------------------------------------------------------------------------

def test_expected_rate_follows_weight_and_leak():
    assert modes.expected_rate(1e-6, 1, 0) == pytest.approx(1e6)
    assert modes.expected_rate(1e-6, 0, 0) == pytest.approx(0.5e6)
    assert modes.expected_rate(1e-6, 3, 0) == pytest.approx(2e6)
    assert modes.expected_rate(1e-6, 3, 7) == pytest.approx(1.93e6)


def test_worst_keeps_the_sign_in_both_orders():
    assert modes.worst([3.0, -1.5]) == 3.0
    assert modes.worst([-1.5, 3.0]) == 3.0
    assert modes.worst([1.0, -2.5]) == -2.5
    assert modes.worst([-2.5, 1.0]) == -2.5
    with pytest.raises(MeasurementError):
        modes.worst([])


#------------------------------------------------------------------------------
# Weight conversion
#------------------------------------------------------------------------------

def test_weight_conversion_levels():
    values = modes.conversion(MODES / "weight_conversion")
    assert values["cal_fail"] == 0
    assert values["error_half_pct"] == pytest.approx(3.0, abs=1e-3)
    assert values["error_double_pct"] == pytest.approx(-1.5, abs=1e-3)
    assert values["error_worst_pct"] == pytest.approx(3.0, abs=1e-3)
    assert values["error_10u_pct"] == pytest.approx(-3.5, abs=1e-3)


def test_weight_conversion_worst_from_the_double_level():
    values = modes.conversion(MODES / "weight_conversion_double_worst")
    assert values["error_worst_pct"] == pytest.approx(-2.5, abs=1e-3)
    assert values["error_10u_pct"] == pytest.approx(0.5, abs=1e-3)


def test_weight_conversion_needs_the_slow_level_whole():
    with pytest.raises(MeasurementError, match="4 needed"):
        modes.conversion(MODES / "weight_conversion_short")


def test_weight_conversion_garbled_row_fails(tmp_path):
    folder = garble("weight_conversion", "weight_conversion.txt", tmp_path)
    with pytest.raises(MeasurementError, match="fields|not a number"):
        modes.conversion(folder)
    assert modes.main(["conversion", str(folder)]) == 1


def test_weight_conversion_missing_table_fails(tmp_path):
    assert modes.main(["conversion", str(tmp_path)]) == 1


#------------------------------------------------------------------------------
# Calibration with the modes set
#------------------------------------------------------------------------------

def test_mode_calibration_rate_against_w_i_less_leak():
    values = modes.calibration(MODES / "mode_calibration")
    assert values["cal_fail"] == 0
    assert values["cal_time_us"] == pytest.approx(14.9, abs=1e-3)
    assert values["error_pct"] == pytest.approx(-2.0, abs=1e-3)


def test_mode_calibration_reads_fail():
    assert modes.calibration(MODES / "mode_calibration_fail")["cal_fail"] == 1


def test_mode_calibration_expects_what_was_asked():
    # the same spikes against weight 1 and no leak read 89 % fast
    assert modes.calibration(MODES / "mode_calibration_unit")["error_pct"] == pytest.approx(89.14, abs=1e-2)


def test_mode_calibration_without_a_config_line_fails(tmp_path):
    folder = tmp_path / "case"
    folder.mkdir()
    lines = (MODES / "mode_calibration" / "mode_calibration.txt").read_text().split("\n")
    lines[0] = lines[0].replace("v(cfg_w1)", "v(cfg_x1)")
    (folder / "mode_calibration.txt").write_text("\n".join(lines))
    with pytest.raises(MeasurementError, match="no column 'v\\(cfg_w1\\)'"):
        modes.calibration(folder)


#------------------------------------------------------------------------------
# Leak
#------------------------------------------------------------------------------

def test_effective_leak_from_the_rate():
    values = modes.leak(MODES / "leak_rate")
    assert values["leak_1_na"] == pytest.approx(12.0, abs=1e-3)
    assert values["leak_7_na"] == pytest.approx(63.0, abs=1e-3)
    assert values["effective_error_pct"] == pytest.approx(20.0, abs=1e-2)


def test_effective_leak_worst_from_leak_seven():
    values = modes.leak(MODES / "leak_rate_seven_worst")
    assert values["leak_1_error_pct"] == pytest.approx(-5.0, abs=1e-2)
    assert values["effective_error_pct"] == pytest.approx(15.0, abs=1e-2)


def test_slow_edge_is_passed_over_and_a_hung_line_fails():
    # a 100 ns edge at 7 us splits the levels without an error
    assert modes.leak(MODES / "leak_rate_slow_edge")["leak_1_na"] == pytest.approx(12.0, abs=1e-3)
    with pytest.raises(MeasurementError, match="between levels from 1.01e-05 s"):
        modes.leak(MODES / "leak_rate_stuck")


def test_leak_threshold_counts_spikes_after_settling():
    assert modes.threshold(MODES / "leak_threshold") == pytest.approx(
        {"spikes": 0, "vmem_max_mv": 62.0, "margin_mv": 438.0})
    assert modes.threshold(MODES / "leak_threshold_spike")["spikes"] == 1


def test_leak_threshold_needs_200_us(tmp_path):
    with pytest.raises(MeasurementError, match="before 200 us"):
        modes.threshold(MODES / "leak_threshold_short")
