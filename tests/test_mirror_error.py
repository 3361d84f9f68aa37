#------------------------------------------------------------------------------
# test_mirror_error.py   Synapse mirror figures on known tables
#------------------------------------------------------------------------------

from pathlib import Path

import pytest

from measure import mirror_error as me

CASES = Path(__file__).parent / "cases"


def figures_of(name):
    return me.figures(me.read_table(CASES / name))


#------------------------------------------------------------------------------
# Known figures
#------------------------------------------------------------------------------

def test_ideal_mirror_has_no_error_and_known_headroom():
    found = figures_of("mirror_ideal.txt")
    assert found["error_worst_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["error_30n_pct"] == pytest.approx(0.0, abs=1e-9)
    for name in ("100n", "1u", "5u"):
        assert found[f"gain_ratio_{name}_pct"] == pytest.approx(0.0, abs=1e-9)
    assert found["vsd_min_mv"] == pytest.approx(100.0, abs=1e-6)
    assert found["in_10u_v"] == pytest.approx(0.55, abs=1e-9)


@pytest.mark.parametrize("name", ["mirror_plus2_first.txt", "mirror_minus1_first.txt",
                                  "mirror_minus2_first.txt", "mirror_plus1_first.txt"])
def test_worst_error_is_the_larger_magnitude_in_either_order(name):
    assert figures_of(name)["error_worst_pct"] == pytest.approx(2.0, abs=1e-6)


def test_error_at_30n_counts_only_in_the_low_range():
    found = figures_of("mirror_30n.txt")
    assert found["error_30n_pct"] == pytest.approx(2.5, abs=1e-6)
    assert found["error_worst_pct"] == pytest.approx(0.0, abs=1e-9)


def test_output_of_wrong_sign_is_an_error_of_200_pct():
    assert figures_of("mirror_sign_flip.txt")["error_worst_pct"] == pytest.approx(200.0, abs=1e-6)


def test_output_twice_the_input_is_an_error_of_100_pct():
    assert figures_of("mirror_double.txt")["error_worst_pct"] == pytest.approx(100.0, abs=1e-6)


def test_gain_ratios_keep_their_sign_and_skip_levels_above_065():
    found = figures_of("mirror_gain.txt")
    assert found["gain_ratio_100n_pct"] == pytest.approx(1.0, abs=1e-6)
    assert found["gain_ratio_1u_pct"] == pytest.approx(0.3, abs=1e-6)
    assert found["gain_ratio_5u_pct"] == pytest.approx(-0.8, abs=1e-6)
    assert found["error_worst_pct"] == pytest.approx(5.0, abs=1e-6)


#------------------------------------------------------------------------------
# Broken input
#------------------------------------------------------------------------------

@pytest.mark.parametrize("name, words", [
    ("mirror_garbled.txt", "not a number"),
    ("mirror_short.txt", "7 fields"),
    ("mirror_nan.txt", "not finite"),
    ("mirror_zero_input.txt", "not positive"),
    ("mirror_empty.txt", "no data rows"),
])
def test_broken_table_is_refused(name, words):
    with pytest.raises(me.MeasurementError, match=words):
        me.read_table(CASES / name)


def test_missing_current_point_is_refused():
    with pytest.raises(me.MeasurementError, match="no row at 5e-06 A with OUT at 0.35 V"):
        figures_of("mirror_missing_point.txt")


def test_missing_file_is_refused(tmp_path):
    with pytest.raises(me.MeasurementError, match="cannot read"):
        me.read_table(tmp_path / "synapse_dc.txt")


#------------------------------------------------------------------------------
# Command line
#------------------------------------------------------------------------------

def test_command_prints_every_figure(capsys):
    assert me.main([str(CASES / "mirror_ideal.txt")]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["error_worst_pct", "error_30n_pct", "gain_ratio_100n_pct", "gain_ratio_1u_pct",
                     "gain_ratio_5u_pct", "vsd_min_mv", "in_10u_v"]


@pytest.mark.parametrize("name", ["mirror_garbled.txt", "mirror_missing_point.txt", "absent.txt"])
def test_command_fails_on_bad_input(name, capsys):
    assert me.main([str(CASES / name)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "mirror_error:" in captured.err
