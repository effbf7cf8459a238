#!/usr/bin/env python3
"""The channel model: its parameters from block simulations, its wake-up, and its agreement with the transistors."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import deck_run  # noqa: E402
from measure import MeasureError, crossings, read_table, value_at, wake_time  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
MODEL_SOURCES = [ROOT / "model" / "channel_model.sv", ROOT / "rtl" / "wake_seq.sv"]
TRIM_UNITS = 31

# the order in which the model's parameter file lists them
PARAMETERS = [
    "charge_gain_0na_mv_fc", "charge_gain_100na_mv_fc", "tau_feedback_0na_ns", "tau_feedback_100na_ns",
    "preamp_rise_ns", "shaper1_gain", "shaper1_tau_ns", "shaper2_gain", "shaper2_tau_ns",
    "coupling_gain", "coupling_tau_ns", "discri_gain", "discri_swing_mv",
    "baseline_centre_mv", "trim_unit_mv", "trip_mv", "hysteresis_mv", "comparator_delay_ns",
    "bias_tau_ns", "in_sleep_depth_v", "in_boost_tau_ns",
    "out_residue_mv", "s2_residue_mv", "out_residue_tau_ns",
]


# pulse arithmetic

def first_order(times, values, gain, tau):
    """values through gain / (1 + s tau), each sample held over the step that follows it, as the model steps."""
    result = [0.0]
    for index in range(1, len(times)):
        decay = math.exp(-(times[index] - times[index - 1]) / tau) if tau > 0 else 0.0
        result.append(gain * values[index - 1] * (1 - decay) + result[-1] * decay)
    return result


def window(times, values, start, stop):
    """The samples from start to stop, taken from their level at start."""
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s lies outside the record")
    chosen = [index for index, time in enumerate(times) if start <= time <= stop]
    if len(chosen) < 10:
        raise MeasureError(f"too few samples between {start:.4g} and {stop:.4g} s")
    return [times[index] for index in chosen], [values[index] - values[chosen[0]] for index in chosen]


def scaled_fit(shape, target):
    """The gain that best scales shape onto target, and the residual sum of squares."""
    power = sum(value * value for value in shape)
    if not power > 0:
        return 0.0, math.inf
    gain = sum(one * other for one, other in zip(shape, target)) / power
    return gain, sum((other - gain * one) ** 2 for one, other in zip(shape, target))


def best_grid(score, low, high, steps=40, rounds=4):
    """The argument of the least score over [low, high], by grids that narrow around the best point."""
    for _ in range(rounds):
        points = [low + (high - low) * index / steps for index in range(steps + 1)]
        best = min(points, key=score)
        width = (high - low) / steps
        low, high = max(low, best - width), min(high, best + width)
    return best


def stage_fit(times, before, after, start, stop):
    """Gain and time constant of a first-order stage, fitted to its output pulse by least squares."""
    span, source = window(times, before, start, stop)
    _, target = window(times, after, start, stop)
    tau = best_grid(lambda tau: scaled_fit(first_order(span, source, 1.0, tau), target)[1], 0.2e-9, 50e-9)
    gain, _ = scaled_fit(first_order(span, source, 1.0, tau), target)
    return gain, tau


def preamp_fit(times, current_ua, out, start, stop):
    """Charge gain in V/fC, decay and rise time constants of the preamplifier, fitted to its output pulse.

    The input current is drawn out of in, so a positive current in uA (fC/ns) raises out.
    """
    span, current = window(times, current_ua, start, stop)
    _, target = window(times, out, start, stop)
    current = [value * 1e9 for value in current]

    def shape(decay, rise):
        return first_order(span, first_order(span, current, decay, decay), 1.0, rise)

    def score(decay, rise):
        return scaled_fit(shape(decay, rise), target)[1]

    # the shape alone cannot tell the two poles apart, so the slower one is taken as the decay
    decay_range, rise_range = (1e-9, 60e-9), (0.0, 20e-9)
    for _ in range(5):
        decays = [decay_range[0] + (decay_range[1] - decay_range[0]) * index / 16 for index in range(17)]
        rises = [rise_range[0] + (rise_range[1] - rise_range[0]) * index / 16 for index in range(17)]
        decay, rise = min(((decay, rise) for decay in decays for rise in rises if rise <= decay), key=lambda pair: score(*pair))
        decay_width, rise_width = decays[1] - decays[0], rises[1] - rises[0]
        decay_range = (max(1e-10, decay - decay_width), decay + decay_width)
        rise_range = (max(0.0, rise - rise_width), rise + rise_width)
    gain, _ = scaled_fit(shape(decay, rise), target)
    if not gain > 0:
        raise MeasureError(f"the preamplifier's charge gain fits as {gain:.3g} V/fC")
    return gain, decay, rise


def coupling_fit(times, s2, gate, start, stop):
    """Gain and time constant of the AC coupling.

    The gate follows dg/dt = k ds/dt - g / tau, so g = k (s - s0) - (1 / tau) integral of g:
    a least-squares fit in k and 1 / tau over the window.
    """
    s_base, g_base = value_at(times, s2, start), value_at(times, gate, start)
    rows, running, last = [], 0.0, None
    for time, s_value, g_value in zip(times, s2, gate):
        if time < start or time > stop:
            continue
        g_value -= g_base
        if last is not None:
            running += 0.5 * (g_value + last[1]) * (time - last[0])
        last = (time, g_value)
        rows.append((s_value - s_base, -running, g_value))
    if len(rows) < 3:
        raise MeasureError("too few samples in the coupling window")
    aa = sum(a * a for a, _, _ in rows)
    ab = sum(a * b for a, b, _ in rows)
    bb = sum(b * b for _, b, _ in rows)
    ay = sum(a * y for a, _, y in rows)
    by = sum(b * y for _, b, y in rows)
    determinant = aa * bb - ab * ab
    if determinant <= 0:
        raise MeasureError("the coupling fit is singular")
    gain = (ay * bb - by * ab) / determinant
    rate = (aa * by - ab * ay) / determinant
    if not gain > 0 or not rate > 0:
        raise MeasureError(f"the coupling fit gives a gain of {gain:.3g} and a rate of {rate:.3g} per s")
    return gain, 1.0 / rate


def discri_fit(gates, outputs):
    """Gain and swing of S tanh(gain gate / S) through the peaks of a small and a large charge."""
    (small_gate, large_gate), (small_output, large_output) = gates, outputs
    if not 0 < small_gate < large_gate or not 0 < small_output < large_output:
        raise MeasureError("the peaks of the small and the large charge do not rise with charge")
    gain = small_output / small_gate
    for _ in range(50):
        swing = swing_fit(large_gate, large_output, gain)
        gain = swing * math.atanh(small_output / swing) / small_gate
    return gain, swing


def swing_fit(gate_peak, output_peak, gain):
    """The swing S for which S tanh(gain gate_peak / S) reaches output_peak, by bisection."""
    linear = gain * gate_peak
    if not 0 < output_peak < linear:
        raise MeasureError(f"the output peak {output_peak:.4g} V is not compressed below the linear {linear:.4g} V")
    low, high = output_peak, 1e3 * linear
    if high * math.tanh(linear / high) < output_peak:
        raise MeasureError("the compression is too small to give a swing")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if middle * math.tanh(linear / middle) < output_peak:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def chain_gate(span, current, params, leakage="100na"):
    """The discri gate of the model's settled chain for an input current in fC/s, without the coupling's decay."""
    decay = params[f"tau_feedback_{leakage}_ns"] * 1e-9
    out = first_order(span, current, params[f"charge_gain_{leakage}_mv_fc"] * 1e-3 * decay, decay)
    out = first_order(span, out, 1.0, params["preamp_rise_ns"] * 1e-9)
    stage1 = first_order(span, out, params["shaper1_gain"], params["shaper1_tau_ns"] * 1e-9)
    stage2 = first_order(span, stage1, params["shaper2_gain"], params["shaper2_tau_ns"] * 1e-9)
    return [params["coupling_gain"] * value for value in stage2]


def trim_line(baseline_code0, baseline_code31):
    """Centre of the baseline and the shift of one unit moved from one side to the other, in V."""
    return 0.5 * (baseline_code0 + baseline_code31), (baseline_code31 - baseline_code0) / (2 * TRIM_UNITS)


def decay_time(first_time, first_value, second_time, second_value):
    """Time constant of an exponential decay through two samples; 0 if the samples do not decay."""
    if first_value * second_value <= 0 or abs(second_value) >= abs(first_value) or second_time <= first_time:
        return 0.0
    return (second_time - first_time) / math.log(first_value / second_value)


def comparator_delay(times, dpdn, hit, trip, level, start):
    """Time from dp - dn rising through trip to hit rising through level, after start."""
    rises = [time for time in crossings(times, dpdn, trip) if time >= start]
    if not rises:
        raise MeasureError(f"dp - dn never rises through {trip * 1e3:.3g} mV after {start:.4g} s")
    fires = [time for time in crossings(times, hit, level) if time >= rises[0]]
    if not fires:
        raise MeasureError("hit never rises after dp - dn crosses its trip point")
    return fires[0] - rises[0]


def error_pct(model, transistors):
    if not transistors > 0 or not model > 0:
        raise MeasureError(f"wake-up times of {model:.4g} and {transistors:.4g} s cannot be compared")
    return 100.0 * abs(model - transistors) / transistors


# parameters from the block decks

def awake_parameters(high, dark, levels):
    """The chain's parameters from the awake deck: high and dark are its records at 100 and 0 nA."""
    times = high["time"]
    small, large = (100e-9, 400e-9), (500e-9, 900e-9)
    params = {}
    for name, record in (("100na", high), ("0na", dark)):
        gain, tau, rise = preamp_fit(record["time"], record["mon"], record["out"], 100e-9, 180e-9)
        params[f"charge_gain_{name}_mv_fc"] = gain * 1e3
        params[f"tau_feedback_{name}_ns"] = tau * 1e9
        if name == "100na":
            params["preamp_rise_ns"] = rise * 1e9
    gain, tau = stage_fit(times, high["out"], high["s1"], 100e-9, 180e-9)
    params["shaper1_gain"], params["shaper1_tau_ns"] = gain, tau * 1e9
    gain, tau = stage_fit(times, high["s1"], high["s2"], 100e-9, 180e-9)
    params["shaper2_gain"], params["shaper2_tau_ns"] = gain, tau * 1e9
    gain, tau = coupling_fit(times, high["s2"], high["signal"], *small)
    params["coupling_gain"], params["coupling_tau_ns"] = gain, tau * 1e9

    # discri gain and swing from the peaks of 2 and 20 fC at dp - dn against the model's own gate
    gates, outputs = [], []
    for start in (small[0], large[0]):
        span, current = window(times, high["mon"], start, start + 300e-9)
        gate = chain_gate(span, [value * 1e9 for value in current], params)
        _, output = window(times, high["dpdn"], start, start + 300e-9)
        gates.append(max(gate))
        outputs.append(max(output))
    params["discri_gain"], swing = discri_fit(gates, outputs)
    params["discri_swing_mv"] = swing * 1e3

    centre, unit = trim_line(levels["baseline_code0"], levels["baseline_code31"])
    params["baseline_centre_mv"], params["trim_unit_mv"] = centre * 1e3, unit * 1e3
    return params


def comparator_parameters(trips, high, level):
    trip_up, trip_down = trips["trip_up"], trips["trip_down"]
    if trip_up < trip_down:
        raise MeasureError(f"the comparator trips up at {trip_up * 1e3:.3g} mV, below its trip down at {trip_down * 1e3:.3g} mV")
    delay = comparator_delay(high["time"], high["dpdn"], high["hit"], trip_up, level, 100e-9)
    return {"trip_mv": 0.5e3 * (trip_up + trip_down), "hysteresis_mv": 1e3 * (trip_up - trip_down),
            "comparator_delay_ns": delay * 1e9}


def wake_parameters(values):
    """Bias settling, the recovery of in and the residues at release 3, from the block wake deck."""
    return {
        "bias_tau_ns": (values["vsink_mark_s"] - values["bias_s"]) * 1e9,
        "in_sleep_depth_v": values["in_sleep_gap"],
        "in_boost_tau_ns": decay_time(values["settle_s"], values["in_settle_gap"],
                                      values["release1_s"], values["in_release1_gap"]) * 1e9,
        "out_residue_mv": values["out_release3"] * 1e3,
        "s2_residue_mv": values["s2_release3"] * 1e3,
        "out_residue_tau_ns": decay_time(values["release2_s"], values["out_release2"],
                                         values["release3_s"], values["out_release3"]) * 1e9,
    }


def write_params(path, params):
    missing = [name for name in PARAMETERS if name not in params]
    if missing:
        raise MeasureError(f"no value for {', '.join(missing)}")
    for name in PARAMETERS:
        if not math.isfinite(params[name]):
            raise MeasureError(f"{name} is {params[name]}")
    Path(path).write_text("".join(f"{name} {params[name]:.9g}\n" for name in PARAMETERS))


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    params = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 2 or words[0] not in PARAMETERS:
            raise MeasureError(f"{path}, line {number}: {line.strip()!r} is not a parameter and its value")
        try:
            params[words[0]] = float(words[1])
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {words[1]!r} is not a number") from None
    if missing := [name for name in PARAMETERS if name not in params]:
        raise MeasureError(f"{path} has no {', '.join(missing)}")
    return params


# simulations

def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDDD"]
    if missing := [name for name in names if not os.environ.get(name)]:
        raise MeasureError(f"{', '.join(missing)} not set; run through signoff")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDDD"]) / 2


def run_deck(name, folder, expected, values=None):
    """Runs NAME.sp of benches/model in folder; see deck_run.run_deck."""
    return deck_run.run_deck(name, folder, expected, values, DECKS)


def block_parameters(folder, level):
    """Runs the three block decks and returns the model's parameters."""
    levels = run_deck("awake", folder, ["baseline_code0", "baseline_code31", "baseline_code16", "level_dp", "level_dn"])
    columns = ["mon", "out", "s1", "s2", "signal", "dpdn", "hit"]
    high = read_table(folder / "awake_100na.txt", columns)
    dark = read_table(folder / "awake_0na.txt", columns)
    params = awake_parameters(high, dark, levels)

    trips = run_deck("comparator", folder, ["trip_up", "trip_down"],
                     {"level_cm": 0.5 * (levels["level_dp"] + levels["level_dn"])})
    params.update(comparator_parameters(trips, high, level))

    wake = run_deck("wake", folder, ["bias_s", "settle_s", "release1_s", "release2_s", "release3_s", "in_sleep_gap",
                                     "in_settle_gap", "in_release1_gap", "vsink_mark_s", "out_release2",
                                     "out_release3", "s2_release3"])
    params.update(wake_parameters(wake))
    return params, levels


def model_wake(folder, params_path):
    """The model's wake-up record, from the same pulse train as the wake bench."""
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    program = folder / "wake_bench.vvp"
    sources = [ROOT / "model" / "wake_bench.sv", *MODEL_SOURCES, library / "primitives.v", library / "sky130_fd_sc_hd.v"]
    compiled = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "wake_bench", "-o", str(program),
                               *map(str, sources)], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise MeasureError(f"iverilog: {compiled.stderr.strip()}")
    record = folder / "model_wake.txt"
    record.unlink(missing_ok=True)
    run = subprocess.run(["vvp", "-n", str(program), f"+model_params={params_path}", f"+record={record}"],
                         cwd=folder, capture_output=True, text=True)
    (folder / "model_wake.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or re.search(r"FATAL|ERROR", run.stdout + run.stderr):
        raise MeasureError(f"the model's wake bench failed (see {folder / 'model_wake.log'})")
    data = read_table(record, ["dpdn_ref", "dpdn_wake", "dpdn_quiet", "mon", "en"])
    return wake_time(data["time"], data["dpdn_ref"], data["dpdn_wake"], data["dpdn_quiet"], data["mon"], data["en"],
                     0.5, 100e-9)


def transistor_wake(folder, level):
    run_deck("wake_channel", folder, ["release3_s"])
    data = read_table(folder / "wake_channel.txt", ["dpdn_ref", "dpdn_wake", "dpdn_quiet", "mon", "en"])
    return wake_time(data["time"], data["dpdn_ref"], data["dpdn_wake"], data["dpdn_quiet"], data["mon"], data["en"],
                     level, 100e-9)


def model_run(folder, level):
    params, levels = block_parameters(folder, level)
    params_path = folder / "model_params.txt"
    write_params(params_path, params)
    for name in PARAMETERS:
        print(f"{name} = {params[name]:.6g}")
    print(f"baseline_code16_mv = {levels['baseline_code16'] * 1e3:.4f}")
    whole, gain, threshold, volts_per_fc = model_wake(folder, params_path)
    print(f"gain_settled_us = {gain * 1e6:.4f}")
    print(f"threshold_settled_us = {threshold * 1e6:.4f}")
    print(f"gain_mv_fc = {volts_per_fc * 1e3:.3f}")
    print(f"wake_us = {whole * 1e6:.4f}")
    return whole


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "agreement"])
    arguments = parser.parse_args(argv)
    try:
        folder, level = environment()
        model = model_run(folder, level)
        if arguments.bench == "agreement":
            whole, gain, threshold, _ = transistor_wake(folder, level)
            print(f"gain_settled_transistor_us = {gain * 1e6:.4f}")
            print(f"threshold_settled_transistor_us = {threshold * 1e6:.4f}")
            print(f"wake_transistor_us = {whole * 1e6:.4f}")
            print(f"error_pct = {error_pct(model, whole):.3f}")
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
