#------------------------------------------------------------------------------
# test_model_parameters.py   Model parameters from known block results
#------------------------------------------------------------------------------

import pytest

from measure import model_parameters as mp

LOG = """Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
tcross              =  2.126256e-07
t_d_1u = 7.0E-09
t_reset_1u = 1.3E-09
v_0_v = -0.0095
"""


def synapse_rows(level, gain=1.0, currents=(30e-9, 100e-9, 1e-6, 2e-6, 10e-6)):
    # i-sweep, v_out, i_in, i_out, v_in, v_source, v_drain1, v_drain2
    return [(current, level, current, gain * current, 1.0, 1.8, 1.5, 1.5) for current in currents]


#------------------------------------------------------------------------------
# Logs
#------------------------------------------------------------------------------

def test_figures_are_read_by_name(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    found = mp.read_figures(path, ["t_d_1u", "t_reset_1u", "v_0_v"])
    assert found == {"t_d_1u": 7e-9, "t_reset_1u": 1.3e-9, "v_0_v": -0.0095}


def test_missing_figure_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    with pytest.raises(mp.MeasurementError, match="no t_d_2u"):
        mp.read_figures(path, ["t_d_1u", "t_d_2u"])
    with pytest.raises(mp.MeasurementError, match="cannot read"):
        mp.read_figures(tmp_path / "none.log", ["t_d_1u"])


def test_failed_measure_leaves_a_garbled_figure(tmp_path):
    # ngspice prints an empty value when the measure behind it failed
    path = tmp_path / "run.log"
    path.write_text(LOG.replace("t_d_1u = 7.0E-09", "t_d_1u = "))
    with pytest.raises(mp.MeasurementError, match="not a number"):
        mp.read_figures(path, ["t_d_1u"])
    path.write_text(LOG + "t_d_1u = 7.1E-09\n")
    with pytest.raises(mp.MeasurementError, match="twice"):
        mp.read_figures(path, ["t_d_1u"])


#------------------------------------------------------------------------------
# Gain table and interpolation
#------------------------------------------------------------------------------

def test_gain_table_at_one_level():
    rows = synapse_rows(0.25, 1.002) + synapse_rows(0.0, 1.010)
    table = mp.gain_table(rows, 0.25)
    assert [current for current, _ in table] == [30e-9, 100e-9, 1e-6, 2e-6, 10e-6]
    assert all(gain == pytest.approx(1.002) for _, gain in table)


def test_gain_table_must_span_the_range():
    with pytest.raises(mp.MeasurementError, match="spans"):
        mp.gain_table(synapse_rows(0.25, currents=(100e-9, 1e-6, 10e-6)), 0.25)
    with pytest.raises(mp.MeasurementError, match="no synapse rows"):
        mp.gain_table(synapse_rows(0.25), 0.35)


def test_gain_of_two_is_not_a_mirror():
    with pytest.raises(mp.MeasurementError, match="not a mirror"):
        mp.gain_table(synapse_rows(0.25, 2.0), 0.25)


def test_interpolation_is_in_log_current_and_clamped():
    table = [(1e-7, 1.0), (1e-5, 3.0)]
    assert mp.interpolate(table, 1e-6) == pytest.approx(2.0)
    assert mp.interpolate(table, 1e-9) == 1.0
    assert mp.interpolate(table, 1e-3) == 3.0


#------------------------------------------------------------------------------
# Membrane
#------------------------------------------------------------------------------

def test_capacitance_from_the_ramp():
    # 2 uA for 300 ns over 0.3 V is 2 pF, and a ramp twice as long is twice that
    assert mp.membrane_capacitance(1.0, 2e-6, 300e-9, 0.3) == pytest.approx(2e-12)
    assert mp.membrane_capacitance(1.0, 2e-6, 600e-9, 0.3) == pytest.approx(4e-12)
    assert mp.membrane_capacitance(1.01, 2e-6, 300e-9, 0.3) == pytest.approx(2.02e-12)


def test_swapped_ramp_edges_fail():
    with pytest.raises(mp.MeasurementError, match="did not rise"):
        mp.membrane_capacitance(1.0, 2e-6, -300e-9, 0.3)


#------------------------------------------------------------------------------
# Parameter file and transfer table
#------------------------------------------------------------------------------

LEAKS = {code: [(0.0, 0.0), (0.65, code * 1e-8)] for code in range(8)}


def parameters(thresholds):
    return mp.parameters_text("parameters_tt.txt", ["Written at tt."], 2e-12, -1e-3, -5e-3, 1.3e-9,
                              [(30e-9, 1.0), (10e-6, 1.0)], [(30e-9, 6e-9), (10e-6, 5e-9)], thresholds,
                              [0.5, 1.0, 1.5, 2.0], LEAKS)


def test_parameter_file_holds_every_entry():
    text = parameters([0.375 + code / 256 for code in range(64)])
    lines = text.splitlines()
    assert lines[1] == "# parameters_tt.txt   ALKIF neuron model parameters"
    assert "c_m     2.000000e-12" in lines
    assert "vth 63 0.621094" in lines
    assert sum(line.startswith("gain ") for line in lines) == 2
    assert sum(line.startswith("delay ") for line in lines) == 2
    assert "weight 3 2.000000" in lines
    assert "leak 7 0.6500 7.000000e-08" in lines
    assert sum(line.startswith("leak ") for line in lines) == 16


def test_non_monotonic_thresholds_fail():
    thresholds = [0.375 + code / 256 for code in range(64)]
    thresholds[10], thresholds[11] = thresholds[11], thresholds[10]
    with pytest.raises(mp.MeasurementError, match="does not rise"):
        parameters(thresholds)
    with pytest.raises(mp.MeasurementError, match="63 thresholds"):
        parameters(thresholds[:63])


def transfer_text(points=25, code=21):
    rows = [f"{1e-7 * (1 + point):.6e} {1e5 * (1 + point):.9e} {1.1e5 * (1 + point):.9e} {0.55e5 * (1 + point):.9e} "
            f"{1.65e5 * (1 + point):.9e} {2.2e5 * (1 + point):.9e} {max(0, 1.1e5 * (1 + point) - 7e4):.9e}"
            for point in range(points)]
    return "\n".join(["# ALKIF model transfer", f"# code_trimmed = {code}",
                      " ".join(mp.TRANSFER_COLUMNS), *rows]) + "\n"


def test_transfer_table_is_read(tmp_path):
    path = tmp_path / "model_transfer.txt"
    path.write_text(transfer_text())
    code, rows = mp.read_transfer(path)
    assert code == 21
    assert len(rows) == 25
    assert rows[0] == (1e-7, 1e5, 1.1e5, 0.55e5, 1.65e5, 2.2e5, 4e4)


def test_short_or_garbled_transfer_table_fails(tmp_path):
    path = tmp_path / "model_transfer.txt"
    path.write_text(transfer_text(points=24))
    with pytest.raises(mp.MeasurementError, match="fewer than 25"):
        mp.read_transfer(path)
    path.write_text(transfer_text().replace("1.000000e-07 ", "1.0x0000e-07 "))
    with pytest.raises(mp.MeasurementError, match="not a number"):
        mp.read_transfer(path)
    path.write_text(transfer_text().replace("# code_trimmed = 21\n", ""))
    with pytest.raises(mp.MeasurementError, match="trimmed code"):
        mp.read_transfer(path)
    path.write_text(transfer_text().replace(" rate_leak7_hz", ""))
    with pytest.raises(mp.MeasurementError, match="header"):
        mp.read_transfer(path)
    # a weight column at zero is a model that stopped firing
    path.write_text(transfer_text().replace(f" {0.55e5:.9e} ", f" {0.0:.9e} "))
    with pytest.raises(mp.MeasurementError, match="bad row"):
        mp.read_transfer(path)


#------------------------------------------------------------------------------
# Weight and leak
#------------------------------------------------------------------------------

def test_weight_ratios_from_the_ratio_errors():
    ratios = mp.weight_ratios({0: 1.0, 2: -2.0, 3: 0.5})
    assert ratios == pytest.approx([0.505, 1.0, 1.47, 2.01])
    # the same errors in another order give the same ratios
    assert mp.weight_ratios({3: 0.5, 0: 1.0, 2: -2.0}) == pytest.approx(ratios)


def test_weight_ratio_of_a_missing_slice_fails():
    with pytest.raises(mp.MeasurementError, match="slice is missing"):
        mp.weight_ratios({0: 0.2, 2: -0.1, 3: -50.0})
    with pytest.raises(mp.MeasurementError, match="not 0, 2 and 3"):
        mp.weight_ratios({0: 0.2, 2: -0.1})


def leak_iv_text(rows=((0.0, 0.0), (0.1, 0.8), (0.2, 1.0))):
    header = "vmem_v " + " ".join(f"code{code}_na" for code in range(8))
    body = [f"{vmem:.6e} " + " ".join(f"{code * 10 * share:.6e}" for code in range(8)) for vmem, share in rows]
    return "\n".join([header, *body]) + "\n"


def test_leak_table_at_chosen_points(tmp_path):
    path = tmp_path / "leak_iv.txt"
    path.write_text(leak_iv_text())
    table = mp.leak_table(path, [0.0, 0.2])
    assert [vmem for vmem, _ in table[7]] == [0.0, 0.2]
    assert [current for _, current in table[7]] == pytest.approx([0.0, 70e-9])
    assert [current for _, current in table[1]] == pytest.approx([0.0, 10e-9])
    with pytest.raises(mp.MeasurementError, match="0 rows at VMEM 0.3 V"):
        mp.leak_table(path, [0.0, 0.3])


def test_garbled_leak_table_fails(tmp_path):
    path = tmp_path / "leak_iv.txt"
    path.write_text(leak_iv_text().replace("code7_na", "code8_na"))
    with pytest.raises(mp.MeasurementError, match="header"):
        mp.leak_table(path, [0.0])
    path.write_text(leak_iv_text().replace("1.000000e-01 ", "1.0z0000e-01 "))
    with pytest.raises(mp.MeasurementError, match="not a number"):
        mp.leak_table(path, [0.0])
    with pytest.raises(mp.MeasurementError, match="cannot read"):
        mp.leak_table(tmp_path / "missing.txt", [0.0])
