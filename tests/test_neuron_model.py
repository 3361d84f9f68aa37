#------------------------------------------------------------------------------
# test_neuron_model.py   Real-number neuron model in Icarus
#------------------------------------------------------------------------------

import math
import subprocess
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model" / "alkif_neuron_model.sv"

# 2 pF, 0.5 V at code 32, gain 1 and 5 ns of dead time: 1.005 us at 1 uA.
# Weights 0.5 to 2, and a flat leak of LEAK * 10 nA.
PARAMETERS = "\n".join([
    "# test set",
    "c_m     2e-12",
    "v_os    0",
    "v_0     0",
    "t_reset 1e-9",
    "gain    1e-8 1.0",
    "gain    1e-4 1.0",
    "delay   1e-8 5e-9",
    "delay   1e-4 5e-9",
    *(f"vth {code} {(96 + code) / 256}" for code in range(64)),
    *(f"weight {code} {(code + 1) / 2}" for code in range(4)),
    *(f"leak {code} {vmem} {code * 1e-8:g}" for code in range(8) for vmem in (0.0, 1.0)),
]) + "\n"

BENCH = """`timescale 1ns/1ps
module test_bench;
  real        i_in       = 0.0;
  real        gain_error = 0.0;
  logic [5:0] code       = 6'd32;
  logic [1:0] weight     = 2'b01;
  logic [2:0] leak       = 3'b000;
  logic       spike;

  alkif_neuron_model #(.PARAMETERS("parameters.txt")) dut (
    .i_in(i_in), .gain_error(gain_error), .code(code), .weight(weight), .leak(leak), .spike(spike));

  always @(posedge spike) $display("rise %.4f", $realtime);
  always @(negedge spike) $display("fall %.4f", $realtime);

  initial begin
    BODY
    $finish;
  end
endmodule
"""


def simulate(folder, body, parameters=PARAMETERS):
    """Returns (exit status, output, rising edges in ns, falling edges in ns)."""
    if parameters is not None:
        (folder / "parameters.txt").write_text(parameters)
    (folder / "test_bench.sv").write_text(BENCH.replace("BODY", body))
    build = subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", "test_bench.sv", str(MODEL)],
                           cwd=folder, capture_output=True, text=True)
    assert build.returncode == 0, build.stdout + build.stderr
    result = subprocess.run(["vvp", "-n", "bench.vvp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    edges = {"rise": [], "fall": []}
    for line in output.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in edges:
            edges[words[0]].append(float(words[1]))
    return result.returncode, output, edges["rise"], edges["fall"]


#------------------------------------------------------------------------------
# Period equation
#------------------------------------------------------------------------------

def test_period_at_constant_current(tmp_path):
    status, output, rises, falls = simulate(tmp_path, """
    i_in = 1e-6;
    #5000;
    $display("period %.6f", dut.period_s(1e-6, 32) * 1e9);""")
    assert status == 0, output
    # crossing at 1000 ns, pulse from 1004 to 1005 ns
    assert rises[0] == pytest.approx(1004.0, abs=1e-3)
    assert falls[0] == pytest.approx(1005.0, abs=1e-3)
    assert rises[3] - rises[2] == pytest.approx(1005.0, abs=1e-3)
    assert "period 1005.000000" in output


def test_double_gain_halves_the_ramp(tmp_path):
    status, output, rises, _ = simulate(tmp_path, """
    gain_error = 1.0;
    i_in = 1e-6;
    #3000;""")
    assert status == 0, output
    assert rises[1] - rises[0] == pytest.approx(505.0, abs=1e-3)


def test_gain_is_interpolated_in_log_current(tmp_path):
    parameters = PARAMETERS.replace("gain    1e-4 1.0", "gain    1e-5 1.2").replace("gain    1e-8 1.0", "gain    1e-7 1.0")
    status, output, _, _ = simulate(tmp_path, """
    $display("period %.6f", dut.period_s(1e-6, 32) * 1e9);
    $display("clamped %.6f", dut.period_s(1e-9, 32) * 1e9);""", parameters)
    assert status == 0, output
    assert f"period {1e3 / 1.1 + 5:.6f}" in output
    assert f"clamped {1e6 + 5:.6f}" in output


def test_current_step_changes_the_slope_mid_ramp(tmp_path):
    # 0.25 V at 500 ns, the rest at twice the slope takes 250 ns
    status, output, rises, _ = simulate(tmp_path, """
    i_in = 1e-6;
    #500 i_in = 2e-6;
    #1000;""")
    assert status == 0, output
    assert rises[0] == pytest.approx(754.0, abs=1e-3)


def test_threshold_below_vmem_fires_at_once(tmp_path):
    # VMEM is 0.45 V at 900 ns, above code 0's 0.375 V
    status, output, rises, _ = simulate(tmp_path, """
    i_in = 1e-6;
    #900 code = 6'd0;
    #100;""")
    assert status == 0, output
    assert rises[0] == pytest.approx(904.0, abs=1e-3)


def test_unknown_code_fires_once_it_is_known(tmp_path):
    # VMEM passes every threshold while the code is unknown
    status, output, rises, _ = simulate(tmp_path, """
    code = 6'bx;
    i_in = 1e-6;
    #2000 code = 6'd32;
    #100;""")
    assert status == 0, output
    assert rises == [pytest.approx(2004.0, abs=1e-3)]


#------------------------------------------------------------------------------
# Weight and leak
#------------------------------------------------------------------------------

@pytest.mark.parametrize("weight, period", [(0, 2005.0), (2, 1000.0 / 1.5 + 5.0), (3, 505.0)])
def test_weight_scales_the_ramp(tmp_path, weight, period):
    status, output, rises, _ = simulate(tmp_path, f"""
    weight = 2'd{weight};
    i_in = 1e-6;
    #8000;
    $display("period %.6f", dut.period_s(1e-6, 32) * 1e9);""")
    assert status == 0, output
    assert rises[2] - rises[1] == pytest.approx(period, abs=1e-3)
    assert f"period {period:.6f}" in output


def test_flat_leak_subtracts_from_the_input(tmp_path):
    # 1.07 uA less 70 nA charges at 1 uA
    status, output, rises, _ = simulate(tmp_path, """
    leak = 3'd7;
    i_in = 1.07e-6;
    #5000;""")
    assert status == 0, output
    assert rises[2] - rises[1] == pytest.approx(1005.0, abs=1e-3)


def test_leak_rising_with_vmem_is_integrated(tmp_path):
    # I_L = 1 uA/V: from 0 to 0.5 V at 1 uA in takes C_m / b * ln 2
    parameters = PARAMETERS.replace("leak 1 1.0 1e-08", "leak 1 1.0 1e-06").replace("leak 1 0.0 1e-08", "leak 1 0.0 0")
    status, output, rises, _ = simulate(tmp_path, """
    leak = 3'd1;
    $display("period %.6f", dut.period_s(1e-6, 32) * 1e9);""", parameters)
    assert status == 0, output
    assert f"period {2e-12 / 1e-6 * math.log(2) * 1e9 + 5.0:.6f}" in output


def test_leak_change_mid_ramp(tmp_path):
    # 0.25 V at 500 ns on 1 uA net, the rest on 1.07 uA
    status, output, rises, _ = simulate(tmp_path, """
    leak = 3'd7;
    i_in = 1.07e-6;
    #500 leak = 3'd0;
    #1000;""")
    assert status == 0, output
    assert rises[0] == pytest.approx(500.0 + 0.5e-12 / 1.07e-6 * 1e9 + 4.0, abs=1e-3)


def test_input_below_the_leak_never_fires(tmp_path):
    status, output, rises, _ = simulate(tmp_path, """
    leak = 3'd7;
    i_in = 50e-9;
    #200000;""")
    assert status == 0, output
    assert rises == []


def test_unknown_weight_fires_once_it_is_known(tmp_path):
    status, output, rises, _ = simulate(tmp_path, """
    weight = 2'bx;
    i_in = 1e-6;
    #2000 weight = 2'b01;
    #2000;""")
    assert status == 0, output
    assert rises[0] == pytest.approx(3004.0, abs=1e-3)


def test_no_current_no_spike(tmp_path):
    status, output, rises, _ = simulate(tmp_path, "#20000;")
    assert status == 0, output
    assert rises == []


#------------------------------------------------------------------------------
# Parameter file
#------------------------------------------------------------------------------

@pytest.mark.parametrize("change, message", [
    (("c_m     2e-12", "c_m     2e-12x"), "'2e-12x' is not a number"),
    (("c_m     2e-12", "c_m     1.2.3"), "'1.2.3' is not a number"),
    (("c_m     2e-12", "c_m     2e-12 3"), "c_m takes one value"),
    (("v_os    0\n", ""), "no v_os"),
    (("vth 17 0.44140625\n", ""), "no vth for code 17"),
    (("delay   1e-4 5e-9", "delay   1e-9 5e-9"), "delay rows must rise in current"),
    (("t_reset 1e-9", "t_rest  1e-9"), "unknown entry 't_rest'"),
    (("weight 2 1.5\n", ""), "no weight for WEIGHT 2"),
    (("weight 2 1.5", "weight 4 1.5"), "WEIGHT 4 is not 0 to 3"),
    (("leak 3 1.0 3e-08\n", ""), "fewer than two leak rows for LEAK 3"),
    (("leak 3 1.0 3e-08", "leak 3 -1.0 3e-08"), "leak rows must rise in VMEM"),
    (("leak 3 1.0 3e-08", "leak 3 1.0"), "a leak row takes a LEAK code, VMEM and a current"),
])
def test_garbled_or_missing_entry_is_fatal(tmp_path, change, message):
    old, new = change
    assert old in PARAMETERS
    status, output, _, _ = simulate(tmp_path, "#10;", PARAMETERS.replace(old, new))
    assert status != 0
    assert "FATAL" in output and message in output


def test_missing_file_is_fatal(tmp_path):
    status, output, _, _ = simulate(tmp_path, "#10;", parameters=None)
    assert status != 0
    assert "cannot open the parameter file parameters.txt" in output
