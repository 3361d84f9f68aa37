#------------------------------------------------------------------------------
# test_spike_rate.py   Spike-rate measurement on known spike trains
#------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from measure import spike_rate as sr

CASES = Path(__file__).parent / "cases"


def edges_of(name):
    table = sr.read_table(CASES / name)
    return table, sr.rising_edges(table["time"], sr.column(table, "v(spike)"))


#------------------------------------------------------------------------------
# Known rates
#------------------------------------------------------------------------------

def test_one_megahertz_at_one_microamp_is_on_target():
    _, edges = edges_of("spike_1mhz.txt")
    rate = sr.spike_rate(edges, after=0.0, skip=1, periods=4)
    assert rate == pytest.approx(1e6, rel=1e-6)
    assert sr.rate_error_pct(rate, 1e-6) == pytest.approx(0.0, abs=1e-4)


def test_factor_of_two_in_current_shows_as_minus_fifty_percent():
    _, edges = edges_of("spike_1mhz.txt")
    rate = sr.spike_rate(edges, after=0.0)
    assert sr.rate_error_pct(rate, 2e-6) == pytest.approx(-50.0, abs=1e-3)
    assert sr.rate_error_pct(rate, 0.5e-6) == pytest.approx(100.0, abs=1e-3)


def test_error_sign_follows_rate():
    assert sr.rate_error_pct(1.03e6, 1e-6) == pytest.approx(3.0)
    assert sr.rate_error_pct(0.97e6, 1e-6) == pytest.approx(-3.0)


def test_charge_per_spike_is_one_picocoulomb_at_target():
    assert sr.charge_per_spike(1e6, 1e-6) == pytest.approx(1e-12)


#------------------------------------------------------------------------------
# Edges
#------------------------------------------------------------------------------

def test_rising_edge_is_taken_not_falling():
    _, edges = edges_of("spike_1mhz.txt")
    # the first pulse starts at 1 us and crosses mid-swing half an edge later
    assert edges[0] == pytest.approx(1e-6 + 0.05e-9, abs=1e-12)
    assert len(edges) == 10


def test_first_rise_of_done():
    table, _ = edges_of("spike_short_first.txt")
    assert sr.first_rise(table["time"], table["v(done)"]) == pytest.approx(2e-6 + 0.05e-9, abs=1e-12)


#------------------------------------------------------------------------------
# Window after done or a step
#------------------------------------------------------------------------------

def test_first_period_after_done_is_skipped():
    table, edges = edges_of("spike_short_first.txt")
    done = sr.first_rise(table["time"], table["v(done)"])
    assert sr.spike_rate(edges, after=done, skip=1, periods=4) == pytest.approx(2e6, rel=1e-6)
    # taking the short first period in would read fast
    assert sr.spike_rate(edges, after=done, skip=0, periods=4) > 2.05e6


def test_settling_periods_fail_the_agreement_check():
    _, edges = edges_of("spike_drifting.txt")
    with pytest.raises(sr.MeasurementError, match="differ"):
        sr.spike_rate(edges, after=0.0, skip=3, periods=2, agree_pct=0.2)
    _, steady = edges_of("spike_1mhz.txt")
    assert sr.spike_rate(steady, after=0.0, skip=3, periods=2, agree_pct=0.2) == pytest.approx(1e6, rel=1e-6)


def test_too_few_spikes_fail():
    _, edges = edges_of("spike_1mhz.txt")
    with pytest.raises(sr.MeasurementError, match="needed"):
        sr.spike_rate(edges, after=8e-6, skip=1, periods=4)


#------------------------------------------------------------------------------
# Bad input
#------------------------------------------------------------------------------

@pytest.mark.parametrize("name, message", [
    ("missing.txt", "cannot read"),
    ("spike_garbled.txt", "not a number"),
    ("spike_nan.txt", "NaN"),
])
def test_bad_tables_fail(name, message):
    with pytest.raises(sr.MeasurementError, match=message):
        sr.read_table(CASES / name)


def test_flat_record_holds_no_spikes():
    table = sr.read_table(CASES / "spike_none.txt")
    with pytest.raises(sr.MeasurementError, match="never switches"):
        sr.rising_edges(table["time"], table["v(spike)"])


def test_missing_column_fails():
    table = sr.read_table(CASES / "spike_1mhz.txt")
    with pytest.raises(sr.MeasurementError, match="no column"):
        sr.column(table, "v(spike_out)")


def test_command_line_prints_rate_and_fails_on_bad_input(capsys):
    assert sr.main([str(CASES / "spike_1mhz.txt"), "--current", "1e-6", "--name", "r"]) == 0
    out = capsys.readouterr().out
    assert "r_hz = 1.000000e+06" in out and re.search(r"r_error_pct = -?0\.0000", out)
    assert sr.main([str(CASES / "spike_garbled.txt")]) == 1
