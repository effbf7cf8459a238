import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import agreement  # noqa: E402
from measure import MeasureError  # noqa: E402

STEP = 0.2e-9
TIMES = [index * STEP for index in range(5000)]
CASES = Path(__file__).resolve().parent / "cases" / "model"


def triangle(charge_fc=2.0, start=100e-9):
    """The benches' test charge in uA: 10 ns base, 1 ns rise."""
    peak = 0.2 * charge_fc
    values = []
    for time in TIMES:
        age = (time - start) * 1e9
        values.append(peak * age if 0 <= age < 1 else peak * (10 - age) / 9 if 1 <= age < 10 else 0.0)
    return values


def high_pass(source, gain, tau):
    gate = [0.0]
    for index in range(1, len(source)):
        gate.append(gate[-1] + gain * (source[index] - source[index - 1]) - gate[-1] * STEP / tau)
    return gate


# fits

def test_stage_fit_finds_gain_and_time_constant():
    source = agreement.first_order(TIMES, [value * 1e-2 for value in triangle()], 1.0, 6e-9)
    output = agreement.first_order(TIMES, source, -3.0, 8e-9)
    gain, tau = agreement.stage_fit(TIMES, source, output, 100e-9, 180e-9)
    assert gain == pytest.approx(-3.0, rel=0.01)
    assert tau == pytest.approx(8e-9, rel=0.02)


def test_preamp_fit_finds_gain_decay_and_rise():
    current = triangle()
    fast = agreement.first_order(TIMES, [value * 1e9 for value in current], 8e-3 * 14e-9, 14e-9)
    out = agreement.first_order(TIMES, fast, 1.0, 5e-9)
    gain, decay, rise = agreement.preamp_fit(TIMES, current, out, 100e-9, 180e-9)
    assert gain == pytest.approx(8e-3, rel=0.03)
    assert decay == pytest.approx(14e-9, rel=0.03)
    assert rise == pytest.approx(5e-9, rel=0.05)


def test_preamp_fit_rejects_a_falling_output():
    current = triangle()
    out = agreement.first_order(TIMES, [-value * 1e9 for value in current], 8e-3 * 14e-9, 14e-9)
    with pytest.raises(MeasureError):
        agreement.preamp_fit(TIMES, current, out, 100e-9, 180e-9)


def test_coupling_fit_finds_gain_and_decay():
    source = agreement.first_order(TIMES, [value * 0.1 for value in triangle()], 1.0, 10e-9)
    gate = high_pass(source, 0.9, 1.2e-6)
    gain, tau = agreement.coupling_fit(TIMES, source, gate, 100e-9, 900e-9)
    assert gain == pytest.approx(0.9, rel=0.01)
    assert tau == pytest.approx(1.2e-6, rel=0.05)


def test_coupling_fit_rejects_a_gate_that_does_not_follow():
    source = agreement.first_order(TIMES, triangle(), 1.0, 10e-9)
    with pytest.raises(MeasureError):
        agreement.coupling_fit(TIMES, source, [0.0] * len(TIMES), 100e-9, 900e-9)


def test_discri_fit_through_small_and_large_peaks():
    gain, swing = 3.4, 0.55
    gates = [0.06, 0.6]
    outputs = [swing * math.tanh(gain * gate / swing) for gate in gates]
    found_gain, found_swing = agreement.discri_fit(gates, outputs)
    assert found_gain == pytest.approx(gain, rel=1e-3)
    assert found_swing == pytest.approx(swing, rel=1e-3)


def test_discri_fit_needs_peaks_that_rise():
    with pytest.raises(MeasureError):
        agreement.discri_fit([0.6, 0.06], [0.5, 0.2])


def test_swing_fit_needs_compression():
    with pytest.raises(MeasureError):
        agreement.swing_fit(0.1, 0.5, 3.0)


def test_trim_line_keeps_the_sign_of_the_code():
    centre, unit = agreement.trim_line(-0.034, -0.156)
    assert centre == pytest.approx(-0.095)
    assert unit == pytest.approx(-0.122 / 62)
    centre, unit = agreement.trim_line(-0.156, -0.034)
    assert unit == pytest.approx(0.122 / 62)


def test_decay_time():
    assert agreement.decay_time(0.0, 2e-3, 100e-9, 1e-3) == pytest.approx(100e-9 / math.log(2))
    assert agreement.decay_time(0.0, -2e-3, 100e-9, -1e-3) == pytest.approx(100e-9 / math.log(2))
    assert agreement.decay_time(0.0, 1e-3, 100e-9, 2e-3) == 0.0
    assert agreement.decay_time(0.0, 1e-3, 100e-9, -0.5e-3) == 0.0


def test_comparator_delay_from_trip_to_hit():
    dpdn = [-0.1 + 0.2 * time / 1e-6 for time in TIMES]
    crossing = 0.5e-6 + 0.002 / 0.2 * 1e-6
    hit = [1.8 if time >= crossing + 3e-9 else 0.0 for time in TIMES]
    assert agreement.comparator_delay(TIMES, dpdn, hit, 0.002, 0.9, 0.0) == pytest.approx(3e-9, abs=STEP)


def test_comparator_delay_needs_a_hit():
    dpdn = [-0.1 + 0.2 * time / 1e-6 for time in TIMES]
    with pytest.raises(MeasureError):
        agreement.comparator_delay(TIMES, dpdn, [0.0] * len(TIMES), 0.0, 0.9, 0.0)


def test_comparator_parameters_refuse_swapped_trip_points():
    with pytest.raises(MeasureError):
        agreement.comparator_parameters({"trip_up": -0.003, "trip_down": -0.001}, None, 0.9)


def test_error_pct_is_taken_against_the_transistors():
    assert agreement.error_pct(1.5, 1.2) == pytest.approx(25.0)
    assert agreement.error_pct(1.2, 1.5) == pytest.approx(20.0)
    with pytest.raises(MeasureError):
        agreement.error_pct(1.2, 0.0)


def test_wake_parameters_known_answer():
    values = {"bias_s": 150e-9, "vsink_mark_s": 250e-9, "in_sleep_gap": 0.5, "settle_s": 550e-9, "in_settle_gap": 0.04,
              "release1_s": 950e-9, "in_release1_gap": 0.01, "release2_s": 1.28e-6, "out_release2": 2e-3,
              "release3_s": 1.48e-6, "out_release3": 1e-3, "s2_release3": 9e-3}
    params = agreement.wake_parameters(values)
    assert params["bias_tau_ns"] == pytest.approx(100)
    assert params["in_boost_tau_ns"] == pytest.approx(400 / math.log(4))
    assert params["out_residue_tau_ns"] == pytest.approx(200 / math.log(2))
    assert params["out_residue_mv"] == pytest.approx(1.0)
    assert params["s2_residue_mv"] == pytest.approx(9.0)


# parameter files

def full_params():
    return {name: float(index + 1) for index, name in enumerate(agreement.PARAMETERS)}


def test_params_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    agreement.write_params(path, full_params())
    assert agreement.read_params(path) == full_params()


def test_write_params_refuses_a_missing_or_infinite_value(tmp_path):
    params = full_params()
    params["trip_mv"] = math.nan
    with pytest.raises(MeasureError):
        agreement.write_params(tmp_path / "params.txt", params)
    del params["trip_mv"]
    with pytest.raises(MeasureError):
        agreement.write_params(tmp_path / "params.txt", params)


@pytest.mark.parametrize("case", ["garbled.txt", "unknown.txt", "short.txt"])
def test_read_params_refuses_a_bad_file(case):
    with pytest.raises(MeasureError):
        agreement.read_params(CASES / case)


def test_read_params_refuses_a_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        agreement.read_params(tmp_path / "none.txt")


def test_main_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDDD"):
        monkeypatch.delenv(name, raising=False)
    assert agreement.main(["model"]) == 1
    assert "Error" in capsys.readouterr().out
