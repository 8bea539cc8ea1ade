"""The SystemVerilog channel model in Icarus, against answers worked out by hand."""

import math
import os
import subprocess

import numpy as np
import pytest

from measure import model
from measure.waveform import MeasureError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# A knee of 1 mV makes the discharge a constant IK / 2Cf = 1 mV/ns, no lag, delay or hysteresis,
# and a rise of 0.1 ns: a 10 ke- hit of 20 uV/e- then stands 180 ns above its 1 ke- threshold.
SQUARE = {
    "gain_v_per_e": 20e-6, "rise_ns": 0.1, "ik_na": 20.0, "cf_ff": 10.0, "ileak_na": 1e-6,
    "knee_mv": 1.0, "pair_lag_ns": 0.0, "vbl_v": 0.4, "threshold_e": 1000.0, "lsb_e": 100.0,
    "lsb_sign": 1, "hysteresis_mv": 0.0, "fire_floor_ns": 0.0, "fire_scale_ns_mv": 0.0,
    "fire_corner_mv": 1.0, "release_floor_ns": 0.0, "release_scale_ns_mv": 0.0,
    "release_corner_mv": 1.0, "enc_e": 0.0, "seed": 1, "step_ns": 0.05,
}


def tot(folder, hits=2, spacing_ns=1000, **changes):
    parameters = dict(SQUARE, **changes)
    rows = model.run_model(str(folder), parameters, hits=hits, charge=10000, spacing_ns=spacing_ns)
    return rows[:, 1]


def test_constant_discharge_gives_its_time(tmp_path):
    assert tot(tmp_path) == pytest.approx([180.0, 180.0], abs=0.3)


def test_discharge_scales_with_tail_current_and_feedback(tmp_path):
    assert tot(tmp_path, ik_na=40.0)[0] == pytest.approx(90.0, abs=0.3)
    assert tot(tmp_path, cf_ff=20.0)[0] == pytest.approx(360.0, abs=0.5)


def test_hysteresis_and_delays_lengthen_the_pulse(tmp_path):
    assert tot(tmp_path, hysteresis_mv=10.0)[0] == pytest.approx(190.0, abs=0.3)
    assert tot(tmp_path, fire_floor_ns=3.0, release_floor_ns=7.0)[0] == pytest.approx(184.0, abs=0.3)


def test_delay_shrinks_with_overdrive(tmp_path):
    # release at 1 mV/ns: the first t with t >= 100 / (t + 10) is 5.2 ns after the crossing
    assert tot(tmp_path, release_scale_ns_mv=100.0, release_corner_mv=10.0)[0] == pytest.approx(
        180.0 + (-10 + math.sqrt(500)) / 2, abs=0.3)


def test_leakage_and_knee_follow_the_tanh_equation(tmp_path):
    # time from v1 down to v2 for dv/dt = -K [tanh(x0 + v/a) - tanh(x0)], with w = v / a
    ik, cf, knee, leak, gain = 17.7, 7.5, 67.5, 1.0, 21.9e-6
    x0 = math.atanh(leak / ik)
    slew = ik * 1e-9 / (2 * cf * 1e-15) * 1e-9
    peak, level = gain * 10000, gain * 1150
    fall = (knee * 1e-3 / slew) * math.cosh(x0) * (
        math.cosh(x0) * math.log(math.sinh(peak / (knee * 1e-3)) / math.sinh(level / (knee * 1e-3)))
        + math.sinh(x0) * (peak - level) / (knee * 1e-3))
    measured = tot(tmp_path, ik_na=ik, cf_ff=cf, knee_mv=knee, ileak_na=leak, gain_v_per_e=gain,
                   threshold_e=1150.0)[0]
    assert measured == pytest.approx(fall, rel=3e-3)
    assert tot(tmp_path, ik_na=ik, cf_ff=cf, knee_mv=knee, ileak_na=2 * leak, gain_v_per_e=gain,
               threshold_e=1150.0)[0] > measured + 2.0


def test_trim_code_moves_the_threshold_by_its_sign(tmp_path):
    # code +5 with 100 e- a code at 20 uV/e- is 10 mV
    bench = os.path.join(ROOT, "benches", "model_tb.sv")
    binary = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(ROOT, "model", "channel_model.sv"), bench],
                   check=True)

    def run(sign):
        words = model.plusargs(dict(SQUARE, lsb_sign=sign)) + ["+hits=1", "+charge_e=10000", "+code=5"]
        text = subprocess.run(["vvp", "-n", str(binary)] + words, capture_output=True, text=True, check=True).stdout
        return model.read_model_hits(text, 1)[0, 1]
    assert run(1) == pytest.approx(170.0, abs=0.3)
    assert run(-1) == pytest.approx(190.0, abs=0.3)


def test_noise_is_enc_times_gain_and_repeats(tmp_path):
    # 100 e- of noise is 2 mV, or 2 ns of ToT at 1 mV/ns
    widths = tot(tmp_path, hits=100, spacing_ns=300, enc_e=100.0)
    assert np.std(widths) == pytest.approx(2.0, rel=0.2)
    assert np.array_equal(widths, tot(tmp_path, hits=100, spacing_ns=300, enc_e=100.0))
    assert not np.array_equal(widths, tot(tmp_path, hits=100, spacing_ns=300, enc_e=100.0, seed=2))


def test_time_step_is_fine_enough(tmp_path):
    defaults = {"enc_e": 0.0}
    coarse = model.run_model(str(tmp_path), dict(defaults, step_ns=0.05), hits=1)[0, 1]
    fine = model.run_model(str(tmp_path), dict(defaults, step_ns=0.01), hits=1)[0, 1]
    assert coarse == pytest.approx(fine, rel=1e-3)


INJECTION_BENCH = """`timescale 1ns / 1ps
module injection_tb;
  logic sensor = 1'b0, inject = 1'b0, out;
  real q_sensor_e = 0.0, q_inject_e = 10000.0;
  logic signed [5:0] trim = 6'sd0;
  channel_model #(.GAIN_V_PER_E(20e-6), .RISE_NS(0.1), .IK_NA(20.0), .CF_FF(10.0), .KNEE_MV(1.0),
                  .ILEAK_NA(1e-6), .PAIR_LAG_NS(0.0), .VBL_V(0.4), .THRESHOLD_E(1000.0), .HYSTERESIS_MV(0.0),
                  .FIRE_FLOOR_NS(0.0), .FIRE_SCALE_NS_MV(0.0), .RELEASE_FLOOR_NS(0.0), .RELEASE_SCALE_NS_MV(0.0),
                  .ENC_E(0.0)) dut (.*);
  real rise_ns;
  always @(posedge out) begin rise_ns = $realtime; $display("rise %.3f", $realtime); end
  always @(negedge out) $display("tot %.3f", $realtime - rise_ns);
  initial begin
    #1000 inject = 1'b1;
    #1000 inject = 1'b0;
    #1000 $finish;
  end
endmodule
"""


def test_injection_fires_on_the_falling_edge_only(tmp_path):
    bench = tmp_path / "injection_tb.sv"
    bench.write_text(INJECTION_BENCH)
    binary = tmp_path / "injection.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), os.path.join(ROOT, "model", "channel_model.sv"),
                    str(bench)], check=True)
    lines = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout.split("\n")
    rises = [float(line.split()[1]) for line in lines if line.startswith("rise")]
    widths = [float(line.split()[1]) for line in lines if line.startswith("tot")]
    assert len(rises) == 1 and 2000 < rises[0] < 2001
    assert widths == [pytest.approx(180.0, abs=0.3)]


def test_parameters_out_of_range_stop_the_model(tmp_path):
    with pytest.raises(MeasureError):
        model.run_model(str(tmp_path), dict(SQUARE, lsb_sign=0), hits=1)
    with pytest.raises(MeasureError):
        model.run_model(str(tmp_path), dict(SQUARE, ik_na=0.5, ileak_na=1.0), hits=1)
