#!/usr/bin/env python3
"""Figures that the benches compute from their own records: hit errors, wake-up time, trim span and step, noise budget."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import trim_curve  # noqa: E402

ELECTRONS_PER_FC = 6241.509


class MeasureError(Exception):
    """The record cannot give the figure: it is missing, garbled, or the circuit never got there."""


# records

def read_table(path, names, least=2, record=True):
    """Columns of a table with a header line, as wrdata writes with wr_singlescale and wr_vecnames.

    A record has time in its first column, rising from row to row.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < least + 1:
        raise MeasureError(f"{path} holds fewer than {least} rows")
    header, rows = lines[0], lines[1:]
    for row in rows:
        if len(row) != len(header):
            raise MeasureError(f"{path}: a row has {len(row)} columns, the header {len(header)}")
    try:
        columns = {name: [float(row[index]) for row in rows] for index, name in enumerate(header)}
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if missing := [name for name in names if name not in columns]:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (it has {', '.join(header)})")
    for name in names:
        if not all(map(math.isfinite, columns[name])):
            raise MeasureError(f"{path}: column {name} is not finite")
    times = columns[header[0]]
    if record and any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path}: time falls")
    return columns


def value_at(times, values, when):
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the record ({times[0]:.4g} to {times[-1]:.4g} s)")
    for index in range(1, len(times)):
        if times[index] >= when:
            if times[index] == times[index - 1]:
                return values[index]
            share = (when - times[index - 1]) / (times[index] - times[index - 1])
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def crossings(times, values, level, rising=True):
    """Interpolated times at which values cross level in the given direction."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            found.append(times[index - 1] + (times[index] - times[index - 1]) * before / (before - after))
    return found


def pulses(times, current_ua, floor=1e-3):
    """(start, charge in fC) of each test charge in a record of its current in uA."""
    found, start, area = [], None, 0.0
    for index in range(1, len(times)):
        high = current_ua[index] > floor or current_ua[index - 1] > floor
        if high:
            if start is None:
                start, area = times[index - 1], 0.0
            area += 0.5 * (current_ua[index] + current_ua[index - 1]) * (times[index] - times[index - 1])
        elif start is not None:
            found.append((start, area * 1e-6 / 1e-15))
            start = None
    if start is not None:
        raise MeasureError("the record ends inside a test charge")
    return found


# function

def function_errors(times, hit, ready, mon, en, level, threshold_fc, window, deadline=3e-6):
    """Missed and extra hits, a hit that chatters, and a missing or late ready.

    Every charge must start within deadline of en, and no two charges may lie closer than the hit window.
    """
    enables = crossings(times, en, level)
    if not enables:
        raise MeasureError("en never rises in the record")
    charges = pulses(times, mon)
    if not charges:
        raise MeasureError("the record holds no test charge")
    starts = [start for start, _ in charges]
    for earlier, later in zip(starts, starts[1:]):
        if later - earlier < window:
            raise MeasureError(f"charges at {earlier * 1e6:.4g} and {later * 1e6:.4g} us lie closer than the "
                               f"{window * 1e9:.0f} ns hit window")
    if starts[-1] > enables[0] + deadline:
        raise MeasureError(f"a charge at {(starts[-1] - enables[0]) * 1e6:.4g} us after en lies outside the "
                           f"{deadline * 1e6:g} us after en in which the channel must be ready")
    edges = crossings(times, hit, level)
    errors, notes = 0, []
    readies = [edge for edge in crossings(times, ready, level) if edge > enables[0]]
    if not readies or readies[0] > charges[0][0]:
        errors += 1
        notes.append("ready did not rise before the first charge")
    claimed = set()
    for start, charge in charges:
        inside = [edge for edge in edges if start <= edge <= start + window]
        claimed.update(inside)
        wanted = int(charge > threshold_fc)
        if len(inside) != wanted:
            errors += abs(len(inside) - wanted)
            notes.append(f"{charge:.3g} fC at {start * 1e6:.4g} us gave {len(inside)} hits, {wanted} expected")
    for edge in edges:
        if edge not in claimed:
            errors += 1
            notes.append(f"extra hit at {edge * 1e6:.4g} us")
    return errors, notes


# wake-up

def amplitudes(times, values, charges, window):
    """Peak minus the value just before each charge."""
    found = []
    for start, _ in charges:
        base = value_at(times, values, start)
        peak = max(value for time, value in zip(times, values) if start <= time <= start + window)
        found.append(peak - base)
    return found


def last_crossing(points, limit):
    """The time after which error stays within limit, interpolated; points are (time, error) in order."""
    outside = [index for index, (_, error) in enumerate(points) if error > limit]
    if not outside:
        return points[0][0]
    index = outside[-1]
    if index == len(points) - 1:
        raise MeasureError(f"the error is still {points[-1][1]:.3g} at the end of the record, against {limit:g}")
    (time, error), (next_time, next_error) = points[index], points[index + 1]
    return time + (next_time - time) * (error - limit) / (error - next_error)


def wake_time(times, reference, woken, quiet, mon, en, level, window, gain_tolerance=0.05, threshold_tolerance_fc=0.2):
    """Wake-up time from en: the later of the gain and the threshold settling.

    reference is a channel awake from its operating point, woken one with the same charges that wakes at en,
    quiet one that wakes at en with no charges. All three are dp - dn in volts.
    """
    enables = crossings(times, en, level)
    if not enables:
        raise MeasureError("en never rises in the record")
    charges = pulses(times, mon)
    if len(charges) < 2:
        raise MeasureError("the record needs at least two test charges")
    settled = amplitudes(times, reference, charges, window)
    if min(settled) <= 0:
        raise MeasureError("the awake channel gave no pulse for a charge")
    measured = amplitudes(times, woken, charges, window)
    gain_errors = [(start, abs(ratio / due - 1)) for (start, _), ratio, due in zip(charges, measured, settled)]
    gain_time = last_crossing(gain_errors, gain_tolerance)
    volts_per_fc = settled[0] / charges[0][1]
    baseline = value_at(times, reference, charges[0][0])
    threshold_errors = [(time, abs(value - baseline) / volts_per_fc) for time, value in zip(times, quiet) if time >= enables[0]]
    threshold_time = last_crossing(threshold_errors, threshold_tolerance_fc)
    return max(gain_time, threshold_time) - enables[0], gain_time - enables[0], threshold_time - enables[0], volts_per_fc


def recovery_time(times, disturbed, quiet, volts_per_fc, after, tolerance_fc=0.2):
    """Time from after until a disturbed channel's baseline stays within tolerance of an undisturbed one."""
    points = [(time, abs(one - other) / volts_per_fc) for time, one, other in zip(times, disturbed, quiet) if time >= after]
    return last_crossing(points, tolerance_fc) - after


# trim

def trim_figures(thresholds, centre):
    """Span each side of the untrimmed threshold, the largest step and the code it starts from, in fC.

    thresholds maps every code 0 to 31 to its threshold charge; centre is the untrimmed threshold.
    """
    if sorted(thresholds) != list(range(32)):
        raise MeasureError(f"the code table needs codes 0 to 31 once each, and has {len(thresholds)}")
    charges = [thresholds[code] for code in range(32)]
    if not all(map(math.isfinite, charges + [centre])):
        raise MeasureError("a threshold is not finite")

    # steps signed in the direction from code 0 to 31, so that a step the wrong way cannot hide
    direction = 1 if charges[31] > charges[0] else -1
    steps = [direction * (later - earlier) for earlier, later in zip(charges, charges[1:])]
    for code, step in enumerate(steps):
        if step <= 0:
            raise MeasureError(f"the threshold goes the wrong way from code {code} to {code + 1} "
                               f"({charges[code]:.5f} to {charges[code + 1]:.5f} fC)")

    worst = max(range(31), key=steps.__getitem__)
    span = min(centre - min(charges), max(charges) - centre)
    return span, steps[worst], worst


def firing_table(path):
    """Firing charge of every code 0 to 31; a search that proved no bracket wrote nan."""
    table = read_table(path, ["code"], 32, False)
    if "charge" not in table:
        raise MeasureError(f"{path} has no column charge")
    charges = {}
    for code, charge in zip(table["code"], table["charge"]):
        if code != round(code) or not 0 <= code <= 31 or round(code) in charges:
            raise MeasureError(f"{path}: code {code:g} is not one of 0 to 31 or comes twice")
        if not math.isfinite(charge):
            raise MeasureError(f"{path}: the search at code {round(code)} proved no bracket")
        charges[round(code)] = charge
    if missing := sorted(set(range(32)) - set(charges)):
        raise MeasureError(f"{path} has no code {', '.join(map(str, missing))}")
    return charges


# noise budget

def read_noise(path):
    """The scalars of ngspice's noise2 plot as 'print all' writes them, one 'name = value' a line."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        name, _, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            values[name.strip()] = math.nan
        if not math.isfinite(values[name.strip()]):
            raise MeasureError(f"{path}, line {number}: cannot read {line.strip()!r}")
    return values


EXTRACTED = re.compile(r"^\*\s*(\S+), extracted by\b[^\n]*\n\.subckt\s+(\S+)[^\n]*\n(.*?)^\.ends\b", re.M | re.S | re.I)


def extracted_cells(folder):
    """The fingers of every cell that signoff extracted, and the instances of those cells in the run's deck.

    signoff writes each extracted cell into cells.spice under a comment 'NAME, extracted by ...'; its fingers map to
    their nets and model. An instance is a line of run.sp that ends in such a cell's name, before any parameters.
    """
    cells_path, deck_path = Path(folder) / "cells.spice", Path(folder) / "run.sp"
    for path in (cells_path, deck_path):
        if not path.is_file():
            raise MeasureError(f"{path} does not exist")
    cells = {}
    for match in EXTRACTED.finditer(cells_path.read_text()):
        if match.group(1).lower() != match.group(2).lower():
            raise MeasureError(f"{cells_path}: the subcircuit under '{match.group(1)}, extracted by' is {match.group(2)}")
        fingers = {}
        for line in match.group(3).splitlines():
            fields = line.lower().split()
            if not fields or not fields[0].startswith("x"):
                continue
            names = [field for field in fields[1:] if "=" not in field]
            if len(names) < 3 or line.count("'") % 2:
                raise MeasureError(f"{cells_path}: cannot read {line.strip()!r}")
            fingers[fields[0]] = (names[:-1], names[-1])
        cells[match.group(1).lower()] = fingers
    instances = {}
    for line in deck_path.read_text().lower().splitlines():
        names = [field for field in line.split() if "=" not in field]
        if len(names) > 1 and names[0].startswith("x") and names[-1] in cells:
            instances[names[0]] = names[-1]
    if missing := sorted(set(cells) - set(instances.values())):
        raise MeasureError(f"{deck_path} has no instance of the extracted cell {', '.join(missing)}")
    return cells, instances


def group_of(device, extracted):
    """The line of the budget that a noise device adds to, and the instance that holds the device.

    The last part of a device's name is the element inside the kit's device, so m.xdut.xpre.xmin.msky130_fd_pr__nfet_01v8
    is xdut.xpre.xmin. The fingers of an extracted cell carry its extractor's names, so they are named by the cell's
    instance, their model and their nets, with drain and source in name order, so that fingers drawn either way round
    add up.
    """
    cells, instances = extracted
    parts = device.lower().split(".")
    if len(parts) > 1 and len(parts[0]) == 1:
        parts = parts[1:]
    if len(parts) > 1:
        parts = parts[:-1]
    path = ".".join(parts)
    if len(parts) < 2 or parts[-2] not in instances:
        return path, path
    cell = instances[parts[-2]]
    if parts[-1] not in cells[cell]:
        raise MeasureError(f"noise device {device}: the extracted cell {cell} has no {parts[-1]}")
    nodes, model = cells[cell][parts[-1]]
    kind = model.split("__")[-1]
    prefix = ".".join(parts[:-1])
    if re.search(r"fet|mos", model):
        if len(nodes) != 4:
            raise MeasureError(f"noise device {device}: {model} has {len(nodes)} nodes, not 4")
        drain, gate, source, body = nodes
        drain, source = sorted((drain, source))
        return f"{prefix}: {kind} d={drain} g={gate} s={source} b={body}", path
    return f"{prefix}: {kind} {' '.join(nodes)}", path


def noise_budget(values, volts_per_electron, extracted, tolerance=1e-4):
    """The output noise and each group's share in electrons, largest first, with the count of instances in it.

    extracted is what extracted_cells gives for the run, and group_of names each device's group. Noise powers add
    within a group.

    values holds onoise_total, each device's onoise_total.DEVICE and its generators, which ngspice names
    onoise_total.DEVICE.GENERATOR (transistors) or onoise_total_DEVICE_GENERATOR (resistors), all in V rms.
    Generators must add up in quadrature to their device, and devices to the total.
    """
    if not volts_per_electron > 0:
        raise MeasureError(f"the gain is {volts_per_electron:g} V per electron")
    if "onoise_total" not in values:
        raise MeasureError("the noise plot has no onoise_total")
    total = values["onoise_total"]
    names = {name[len("onoise_total") + 1:]: value for name, value in values.items()
             if name.startswith("onoise_total") and name != "onoise_total"}
    if not names:
        raise MeasureError("the noise plot has no device contributions (noise needs its summary argument)")

    # a generator extends a device's name by one '.' or '_' part
    generators = {}
    for name in names:
        cut = max(name.rfind("."), name.rfind("_"))
        while cut > 0:
            if name[:cut] in names:
                generators.setdefault(name[:cut], []).append(name)
                break
            cut = max(name.rfind(".", 0, cut), name.rfind("_", 0, cut))
    inner = {name for members in generators.values() for name in members}
    devices = [name for name in names if name not in inner]

    for device, members in generators.items():
        combined = math.sqrt(sum(names[name] ** 2 for name in members))
        if abs(combined - names[device]) > tolerance * names[device] + 1e-15:
            raise MeasureError(f"the generators of {device} add up to {combined:.6g} V, the device to {names[device]:.6g} V")
    combined = math.sqrt(sum(names[device] ** 2 for device in devices))
    if abs(combined - total) > tolerance * total:
        raise MeasureError(f"the devices add up to {combined:.6g} V, the total is {total:.6g} V")

    shares, members = {}, {}
    for device in devices:
        group, instance = group_of(device, extracted)
        shares[group] = shares.get(group, 0.0) + names[device] ** 2
        members.setdefault(group, set()).add(instance)
    ranked = sorted(((group, math.sqrt(power) / volts_per_electron, len(members[group])) for group, power in shares.items()),
                    key=lambda item: item[1], reverse=True)
    return total / volts_per_electron, ranked


# command line

def _level(arguments):
    if arguments.level is not None:
        return arguments.level
    if "SIGNOFF_VDDD" not in os.environ:
        raise MeasureError("no logic level: give --level or set SIGNOFF_VDDD")
    return 0.5 * float(os.environ["SIGNOFF_VDDD"])


def _folder(arguments):
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
    return Path(folder)


def _function(folder, arguments):
    data = read_table(folder / "function.txt", ["v(hit)", "v(ready)", "v(mon)", "v(en)"])
    errors, notes = function_errors(data["time"], data["v(hit)"], data["v(ready)"], data["v(mon)"], data["v(en)"],
                                    _level(arguments), arguments.threshold_fc, arguments.window or 200e-9)
    for note in notes:
        print(f"note: {note}")
    print(f"errors = {errors}")


LEAKAGES = {"100na": "", "0na": "_dark"}


def _wake(folder, arguments):
    channels = [name + suffix for suffix in LEAKAGES.values() for name in ("dpdn_ref", "dpdn_wake", "dpdn_quiet")]
    data = read_table(folder / "wake.txt", channels + ["mon", "en", "hold_cpl"])
    times, level = data["time"], _level(arguments)

    # both leakages are printed before a failure of either is raised
    results, failures = {}, []
    for leakage, suffix in LEAKAGES.items():
        try:
            results[leakage] = wake_time(times, data["dpdn_ref" + suffix], data["dpdn_wake" + suffix], data["dpdn_quiet" + suffix],
                                         data["mon"], data["en"], level, arguments.window or 100e-9)
        except MeasureError as error:
            failures.append(f"at {leakage}: {error}")
    for leakage, (whole, gain, threshold, _) in results.items():
        print(f"gain_settled_{leakage}_us = {gain * 1e6:.4f}")
        print(f"threshold_settled_{leakage}_us = {threshold * 1e6:.4f}")
        print(f"wake_{leakage}_us = {whole * 1e6:.4f}")
    if failures:
        raise MeasureError("; ".join(failures))
    print(f"wake_us = {max(whole for whole, *_ in results.values()) * 1e6:.4f}")


def _recovery(folder, arguments):
    data = read_table(folder / "recovery.txt", ["dpdn_ref", "dpdn_quiet", "dpdn_late", "mon", "hold_cpl"])
    times, level = data["time"], _level(arguments)
    charges = pulses(times, data["mon"])
    if not charges:
        raise MeasureError("the awake channel got no test charge")
    volts_per_fc = amplitudes(times, data["dpdn_ref"], charges[:1], arguments.window or 100e-9)[0] / charges[0][1]
    if volts_per_fc <= 0:
        raise MeasureError("the awake channel gave no pulse for its charge")
    releases = crossings(times, data["hold_cpl"], level, rising=False)
    if not releases:
        raise MeasureError("hold_cpl never falls in the record")
    late = recovery_time(times, data["dpdn_late"], data["dpdn_quiet"], volts_per_fc, releases[-1])
    print(f"recovery_10fc_us = {late * 1e6:.4f}")


def _dc_thresholds(path, gain):
    try:
        offsets = trim_curve.read_offsets(path)
    except trim_curve.CurveError as error:
        raise MeasureError(str(error)) from None
    return {code: -baseline / gain for code, baseline in offsets.items()}


def trim_thresholds(folder):
    """Every code's firing charge through the anchors, the anchors by code, and the untrimmed firing charge."""
    try:
        anchors = trim_curve.read_anchors(folder / "trim_anchors.txt")
        firing = trim_curve.firing_charges(trim_curve.read_offsets(folder / "trim_codes.txt"), anchors)
    except trim_curve.CurveError as error:
        raise MeasureError(str(error)) from None
    untrimmed = read_table(folder / "trim_untrimmed.txt", ["baseline", "charge"], 1, False)
    centre = untrimmed["charge"][0]
    anchored = read_table(folder / "trim_anchors.txt", ["code", "charge"], 2, False)
    return firing, dict(zip(map(round, anchored["code"]), anchored["charge"])), centre


def _trim(folder, arguments):
    firing, anchored, centre = trim_thresholds(folder)
    gain = read_table(folder / "trim_gain.txt", ["volts_per_fc"], 1, False)["volts_per_fc"][0]
    if gain <= 0:
        raise MeasureError(f"the gain from the 1 fC pulse is {gain:.4g} V/fC")

    # an anchor taken at the first estimate of the range lies off its code's offset at the range
    print("code  firing fC  step fC  anchor fC")
    for code in range(32):
        step = f"{firing[code] - firing[code - 1]:9.6f}" if code else " " * 9
        anchor = f"{anchored[code]:.6f}" if code in anchored else ""
        print(f"{code:4d}  {firing[code]:9.6f}  {step}  {anchor}")
    print(f"untrimmed  {centre:.6f}")

    span, step, worst = trim_figures(firing, centre)
    print(f"span_fc = {span:.6f}")
    print(f"step_fc = {step:.6f}")
    print(f"step_mean_fc = {abs(firing[31] - firing[0]) / 31:.6f}")
    print(f"largest step from code {worst} to {worst + 1}")

    # the same DAC at the fixture's own itrim, in DC through the 1 fC gain, which gates nothing
    span, step, _ = trim_figures(_dc_thresholds(folder / "trim_codes_fixed.txt", gain), -read_table(
        folder / "trim_untrimmed.txt", ["baseline"], 1, False)["baseline"][0] / gain)
    print(f"span_fixed_fc = {span:.6f}")
    print(f"step_fixed_fc = {step:.6f}")


def _enc(folder, arguments):
    gain = read_table(folder / "enc_gain.txt", ["volts_per_electron"], 1, False)["volts_per_electron"][0]
    total, ranked = noise_budget(read_noise(folder / "enc_noise.txt"), gain, extracted_cells(folder))
    print(f"output noise {total:.1f} e rms at the input; largest contributors, in e rms:")
    for group, electrons, count in ranked[:arguments.count]:
        fingers = f" ({count} devices)" if count > 1 else ""
        print(f"  {electrons:8.1f}  {group}{fingers}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("figure", choices=["function", "wake", "recovery", "trim", "enc"])
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--level", type=float, help="logic threshold in V (default half of $SIGNOFF_VDDD)")
    parser.add_argument("--threshold-fc", type=float, default=1.0, help="charge above which a hit is expected")
    parser.add_argument("--window", type=float, help="time after a charge that its hit (default 200 ns) or peak (100 ns) may take")
    parser.add_argument("--count", type=int, default=12, help="noise contributors to list")
    arguments = parser.parse_args(argv)
    try:
        folder = _folder(arguments)
        {"function": _function, "wake": _wake, "recovery": _recovery, "trim": _trim, "enc": _enc}[arguments.figure](folder, arguments)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
