import math
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
STEP = 0.5e-9


def grid(end):
    return [index * STEP for index in range(int(round(end / STEP)) + 1)]


def triangle(times, start, charge_fc):
    """Test charge current in uA: 1 ns rise, 10 ns base."""
    peak = charge_fc * 0.2
    out = []
    for time in times:
        if start <= time <= start + 1e-9:
            out.append(peak * (time - start) / 1e-9)
        elif start + 1e-9 < time <= start + 10e-9:
            out.append(peak * (start + 10e-9 - time) / 9e-9)
        else:
            out.append(0.0)
    return out


def step(times, when, high=1.8):
    """A logic edge of 1 ns that crosses half its swing at when."""
    return [high * min(1.0, max(0.0, (time - when) / 1e-9 + 0.5)) for time in times]


def add(*records):
    return [sum(values) for values in zip(*records)]


def write_record(path, times, columns):
    """A record as wrdata writes it with wr_singlescale and wr_vecnames."""
    names = list(columns)
    lines = [" time " + " ".join(names)]
    for index, time in enumerate(times):
        lines.append(" " + " ".join(f"{value:.10e}" for value in [time] + [columns[name][index] for name in names]))
    path.write_text("\n".join(lines) + "\n")


def printed(text):
    """The 'name = value' lines of a command's output, as signoff reads them."""
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line and not line.startswith("note:"))


# records

def test_table_reads_columns(tmp_path):
    path = tmp_path / "t.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n 2e-9 3\n")
    assert measure.read_table(path, ["v(a)"])["v(a)"] == [1, 2, 3]


@pytest.mark.parametrize("text", ["", " time v(a)\n 0 1\n", " time v(a)\n 0 1\n 1e-9\n", " time v(a)\n 0 1\n 1e-9 nan\n",
                                  " time v(a)\n 0 x\n 1e-9 2\n", " time v(b)\n 0 1\n 1e-9 2\n", " time v(a)\n 1e-9 1\n 0 2\n"])
def test_table_refuses_garbled(tmp_path, text):
    path = tmp_path / "t.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_table(path, ["v(a)"])


def test_table_missing(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "none.txt", ["v(a)"])


def test_crossings_tell_edges_apart():
    times = [0, 1, 2, 3, 4]
    values = [0, 1, 0, 1, 0]
    assert measure.crossings(times, values, 0.5) == [0.5, 2.5]
    assert measure.crossings(times, values, 0.5, rising=False) == [1.5, 3.5]


def test_pulse_charge_is_the_area():
    times = grid(200e-9)
    current = add(triangle(times, 20e-9, 2.0), triangle(times, 120e-9, 0.3))
    found = measure.pulses(times, current)
    assert [round(start * 1e9) for start, _ in found] == [20, 120]
    assert found[0][1] == pytest.approx(2.0, rel=0.01)
    assert found[1][1] == pytest.approx(0.3, rel=0.01)


def test_pulse_cut_by_the_record_fails():
    times = grid(25e-9)
    with pytest.raises(MeasureError):
        measure.pulses(times, triangle(times, 20e-9, 2.0))


# function: en at 1 us, ready at 2 us, charges every 250 ns from 1.55 to 2.8 us after en

EN = 1e-6
CHARGES = [(2.55e-6, 0.3), (2.80e-6, 2.0), (3.05e-6, 0.3), (3.30e-6, 4.0), (3.55e-6, 0.3), (3.80e-6, 10.0)]
HITS = [2.83e-6, 3.33e-6, 3.83e-6]


def function_record(hits, ready_at=2e-6, charges=CHARGES, width=20e-9, end=4.05e-6):
    times = grid(end)
    mon = add(*[triangle(times, start, charge) for start, charge in charges])
    hit = [0.0] * len(times)
    for when in hits:
        hit = add(hit, [1.8 if when <= time <= when + width else 0.0 for time in times])
    return times, hit, step(times, ready_at), mon, step(times, EN)


def function_errors(*arguments, **keywords):
    return measure.function_errors(*function_record(*arguments, **keywords), 0.9, 1.0, 200e-9)[0]


def run_function(tmp_path, capsys, *arguments, **keywords):
    times, hit, ready, mon, en = function_record(*arguments, **keywords)
    write_record(tmp_path / "function.txt", times, {"v(hit)": hit, "v(ready)": ready, "v(mon)": mon, "v(en)": en})
    status = measure.main(["function", "--dir", str(tmp_path), "--level", "0.9"])
    return status, capsys.readouterr().out


def test_function_counts_nothing_when_right():
    assert function_errors(HITS) == 0


@pytest.mark.parametrize("hits, errors", [(HITS[1:], 1), (HITS[:2], 1), ([2.58e-6] + HITS, 1), (HITS + [2.9e-6], 1),
                                          ([1.5e-6] + HITS, 1), ([], 3)])
def test_function_counts_missed_and_extra_hits(hits, errors):
    assert function_errors(sorted(hits)) == errors


def test_function_counts_the_rising_edge_of_a_long_hit():
    # each hit outlasts its window, so its falling edge lands in the next charge's window or past the record
    assert function_errors(HITS, width=300e-9) == 0


@pytest.mark.parametrize("hit", [2.79e-6, 3.03e-6])
def test_function_hit_rising_outside_its_window(hit):
    # high from before the charge into its window, or rising after the window has closed
    hits = [hit] + HITS[1:]
    assert function_errors(hits, width=60e-9) == 2


def test_function_needs_ready_before_the_charges():
    assert function_errors(HITS, ready_at=2.6e-6) == 1
    assert function_errors(HITS, ready_at=9e-6) == 1


def test_function_refuses_charges_closer_than_the_window():
    charges = [(2.55e-6, 0.3), (2.70e-6, 2.0)] + CHARGES[2:]
    with pytest.raises(MeasureError):
        function_errors([2.73e-6] + HITS[1:], charges=charges)


def test_function_refuses_a_charge_after_the_wake_deadline():
    charges = CHARGES[:-1] + [(4.05e-6, 10.0)]
    with pytest.raises(MeasureError):
        function_errors(HITS[:2] + [4.08e-6], charges=charges, end=4.3e-6)


def test_function_command_prints_the_count(tmp_path, capsys):
    status, out = run_function(tmp_path, capsys, HITS)
    assert status == 0 and printed(out) == {"errors": "0"}


def test_function_command_prints_one_missed_hit(tmp_path, capsys):
    status, out = run_function(tmp_path, capsys, HITS[:2])
    assert status == 0 and printed(out) == {"errors": "1"}


def test_function_command_counts_a_hit_rising_before_its_charge(tmp_path, capsys):
    status, out = run_function(tmp_path, capsys, [2.79e-6] + HITS[1:], width=60e-9)
    assert status == 0 and printed(out) == {"errors": "2"}
    assert "extra hit at 2.79 us" in out


def test_function_command_fails_on_a_missing_column(tmp_path, capsys):
    times, hit, ready, mon, en = function_record(HITS)
    write_record(tmp_path / "function.txt", times, {"v(hit)": hit, "v(mon)": mon, "v(en)": en})
    assert measure.main(["function", "--dir", str(tmp_path), "--level", "0.9"]) == 1
    out = capsys.readouterr().out
    assert "Error:" in out and "errors" not in printed(out)


def test_command_fails_on_a_missing_record(tmp_path, capsys):
    assert measure.main(["function", "--dir", str(tmp_path), "--level", "0.9"]) == 1
    assert "Error:" in capsys.readouterr().out


# wake-up: en at 0.1 us, release 3 at 1.0 us, 95 mV/fC

GAIN = 0.095
BASE = -0.095


def shaped(times, start, height):
    return [height * math.exp(1 - (time - start) / 25e-9) * (time - start) / 25e-9 if time > start else 0.0 for time in times]


def wake_channels(times, starts, gain_errors, threshold):
    """The awake, woken and quiet channels; threshold(time) is the quiet channel's error in fC."""
    reference = add([BASE] * len(times), *[shaped(times, start, 2 * GAIN) for start in starts])
    woken = add([BASE] * len(times), *[shaped(times, start, 2 * GAIN * (1 - error)) for start, error in zip(starts, gain_errors)])
    quiet = [BASE + GAIN * threshold(time) if time >= 0.1e-6 else 0.0 for time in times]
    return reference, woken, quiet


def falling(start_fc, end):
    return lambda time: start_fc * max(0.0, 1 - (time - 0.1e-6) / (end - 0.1e-6))


def wake_record(gain_errors, threshold_start_fc, threshold_end):
    """2 fC pulses every 200 ns from 0.6 us; the quiet channel's error falls linearly to 0."""
    times = grid(3e-6)
    starts = [0.6e-6 + 0.2e-6 * index for index in range(len(gain_errors))]
    mon = add(*[triangle(times, start, 2.0) for start in starts])
    reference, woken, quiet = wake_channels(times, starts, gain_errors, falling(threshold_start_fc, threshold_end))
    return times, reference, woken, quiet, mon, step(times, 0.1e-6)


def held_then_released(end):
    """In the band while the hold lasts, 1 fC out at release 3 (1.0 us), back to 0 at end."""
    return lambda time: 0.05 if time < 1e-6 else max(0.0, 1 - (time - 1e-6) / (end - 1e-6))


def test_wake_gain_later_than_threshold():
    record = wake_record([0.5, 0.3, 0.15, 0.10, 0.0, 0.0, 0.0, 0.0], 0.4, 1.1e-6)
    whole, gain, threshold, volts_per_fc = measure.wake_time(*record, 0.9, 100e-9)
    assert gain == pytest.approx(1.3e-6 - 0.1e-6, abs=3e-9)
    assert threshold == pytest.approx(0.5e-6, abs=3e-9)
    assert whole == pytest.approx(gain)
    assert volts_per_fc == pytest.approx(0.095, rel=0.01)


def test_wake_threshold_later_than_gain():
    record = wake_record([0.5, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], 0.4, 2.1e-6)
    whole, gain, threshold, _ = measure.wake_time(*record, 0.9, 100e-9)
    assert threshold == pytest.approx(1.0e-6, abs=3e-9)
    assert gain < threshold
    assert whole == pytest.approx(threshold)


def test_wake_counts_the_last_entry_into_each_band():
    # both criteria are met during the hold, leave their bands at release 3 and come back
    times = grid(3e-6)
    starts = [0.3e-6, 0.5e-6, 0.7e-6, 1.1e-6, 1.3e-6, 1.5e-6, 1.7e-6, 1.9e-6]
    errors = [0.0, 0.0, 0.0, 0.3, 0.15, 0.0, 0.0, 0.0]
    mon = add(*[triangle(times, start, 2.0) for start in starts])
    reference, woken, quiet = wake_channels(times, starts, errors, held_then_released(2.0e-6))
    whole, gain, threshold, _ = measure.wake_time(times, reference, woken, quiet, mon, step(times, 0.1e-6), 0.9, 100e-9)
    assert gain == pytest.approx(1.3e-6 + 0.2e-6 * 2 / 3 - 0.1e-6, abs=3e-9)
    assert threshold == pytest.approx(1.8e-6 - 0.1e-6, abs=1e-12)
    assert whole == pytest.approx(threshold)


def test_wake_not_settled_in_the_record_fails():
    with pytest.raises(MeasureError):
        measure.wake_time(*wake_record([0.5, 0.3, 0.2, 0.2, 0.2, 0.2, 0.2, 0.2], 0.4, 1.1e-6), 0.9, 100e-9)
    with pytest.raises(MeasureError):
        measure.wake_time(*wake_record([0.0] * 8, 0.4, 9e-6), 0.9, 100e-9)


def test_wake_recovery():
    times = grid(3e-6)
    quiet = [-0.095] * len(times)
    disturbed = [-0.095 + 0.095 * 1.0 * max(0.0, 1 - (time - 1e-6) / 1e-6) if time >= 1e-6 else -0.095 for time in times]
    assert measure.recovery_time(times, disturbed, quiet, 0.095, 1e-6) == pytest.approx(0.8e-6, abs=3e-9)


def write_wake(folder, ends, dark=True):
    """wake.txt with the threshold of each leakage back in its band at ends[leakage]; gain settles by 1.4 us."""
    times = grid(3e-6)
    starts = [0.3e-6, 0.5e-6, 0.7e-6, 1.1e-6, 1.3e-6, 1.5e-6, 1.7e-6, 1.9e-6, 2.1e-6, 2.3e-6, 2.5e-6]
    errors = [1.0, 1.0, 1.0, 0.3, 0.1, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0]
    mon = add(*[triangle(times, start, 2.0) for start in starts])
    columns = {}
    for leakage, suffix in measure.LEAKAGES.items():
        if suffix and not dark:
            continue
        reference, woken, quiet = wake_channels(times, starts, errors, held_then_released(ends[leakage]))
        columns.update({"dpdn_ref" + suffix: reference, "dpdn_wake" + suffix: woken, "dpdn_quiet" + suffix: quiet})
    columns.update({"mon": mon, "en": step(times, 0.1e-6),
                    "hold_cpl": [1.8 - value for value in step(times, 1e-6)]})
    write_record(folder / "wake.txt", times, columns)


@pytest.mark.parametrize("ends, wake_us", [({"100na": 2.0e-6, "0na": 1.5e-6}, "1.7000"),
                                           ({"100na": 1.5e-6, "0na": 2.25e-6}, "1.9000")])
def test_wake_command_prints_the_later_leakage(tmp_path, capsys, ends, wake_us):
    write_wake(tmp_path, ends)
    assert measure.main(["wake", "--dir", str(tmp_path), "--level", "0.9"]) == 0
    figures = printed(capsys.readouterr().out)
    assert figures["wake_us"] == wake_us
    for leakage, end in ends.items():
        threshold = (1e-6 + 0.8 * (end - 1e-6) - 0.1e-6) * 1e6
        assert float(figures[f"threshold_settled_{leakage}_us"]) == pytest.approx(threshold, abs=1e-4)
        assert float(figures[f"gain_settled_{leakage}_us"]) == pytest.approx(1.3, abs=2e-3)
        assert float(figures[f"wake_{leakage}_us"]) == pytest.approx(threshold, abs=1e-4)


def test_wake_command_needs_both_leakages(tmp_path, capsys):
    write_wake(tmp_path, {"100na": 2.0e-6, "0na": 1.5e-6}, dark=False)
    assert measure.main(["wake", "--dir", str(tmp_path), "--level", "0.9"]) == 1
    out = capsys.readouterr().out
    assert "Error:" in out and "dpdn_ref_dark" in out and "wake_us" not in printed(out)


def test_wake_command_fails_when_one_leakage_never_settles(tmp_path, capsys):
    write_wake(tmp_path, {"100na": 2.0e-6, "0na": 9e-6})
    assert measure.main(["wake", "--dir", str(tmp_path), "--level", "0.9"]) == 1
    out = capsys.readouterr().out
    assert "Error:" in out and "at 0na" in out and "wake_us" not in printed(out)



def write_recovery(folder, offset_fc=1.0, back_us=0.5, columns=None):
    """recovery.txt whose 10 fC channel is offset_fc off at release 3 (1 us) and falls back linearly over back_us."""
    times = grid(3e-6)
    quiet = [-GAIN] * len(times)
    mon = triangle(times, 0.3e-6, 2.0)
    reference = add([BASE] * len(times), shaped(times, 0.3e-6, 2 * GAIN))
    late = [value + GAIN * offset_fc * max(0.0, 1 - (time - 1e-6) / (back_us * 1e-6)) if time >= 1e-6 else value
            for time, value in zip(times, quiet)]
    record = {"dpdn_ref": reference, "dpdn_quiet": quiet, "dpdn_late": late, "mon": mon,
              "hold_cpl": [1.8 - value for value in step(times, 1e-6)]}
    write_record(folder / "recovery.txt", times, {name: record[name] for name in (columns or record)})


@pytest.mark.parametrize("offset_fc, back_us, recovery", [(1.0, 0.5, "0.4000"), (2.0, 0.5, "0.4500"), (1.0, 1.0, "0.8000")])
def test_recovery_command(tmp_path, capsys, offset_fc, back_us, recovery):
    write_recovery(tmp_path, offset_fc, back_us)
    assert measure.main(["recovery", "--dir", str(tmp_path), "--level", "0.9"]) == 0
    assert printed(capsys.readouterr().out)["recovery_10fc_us"] == recovery


def test_recovery_command_needs_every_channel(tmp_path, capsys):
    write_recovery(tmp_path, columns=["dpdn_ref", "dpdn_quiet", "mon", "hold_cpl"])
    assert measure.main(["recovery", "--dir", str(tmp_path), "--level", "0.9"]) == 1
    out = capsys.readouterr().out
    assert "Error:" in out and "dpdn_late" in out and "recovery_10fc_us" not in printed(out)


def test_recovery_command_needs_a_release(tmp_path, capsys):
    write_recovery(tmp_path)
    text = (tmp_path / "recovery.txt").read_text().splitlines()
    header = text[0].split()
    column = header.index("hold_cpl")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "1.8"
    (tmp_path / "recovery.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    assert measure.main(["recovery", "--dir", str(tmp_path), "--level", "0.9"]) == 1
    assert "hold_cpl never falls" in capsys.readouterr().out


# trim

GAIN = 0.095


def thresholds(steps, start=0.4):
    charges = [start]
    for width in steps:
        charges.append(charges[-1] + width)
    return dict(enumerate(charges))


def reverse(table):
    return {code: table[31 - code] for code in table}


def bumped(*bumps):
    steps = [0.039] * 31
    for code, width in bumps:
        steps[code] = width
    return steps


def test_trim_even_steps():
    span, step, _ = measure.trim_figures(thresholds([0.039] * 31), 0.4 + 15.5 * 0.039)
    assert step == pytest.approx(0.039, rel=1e-9)
    assert span == pytest.approx(15.5 * 0.039, rel=1e-9)


def test_trim_falling_table():
    span, step, _ = measure.trim_figures(reverse(thresholds([0.039] * 31)), 0.4 + 15.5 * 0.039)
    assert step == pytest.approx(0.039, rel=1e-9)
    assert span == pytest.approx(15.5 * 0.039, rel=1e-9)


@pytest.mark.parametrize("falling", [False, True])
@pytest.mark.parametrize("code", [2, 28])
def test_trim_bump_is_the_step(code, falling):
    table = thresholds(bumped((code, 0.06)))
    if falling:
        table = reverse(table)
    _, step, worst = measure.trim_figures(table, 1.0)
    assert step == pytest.approx(0.06, rel=1e-9)
    assert worst == (30 - code if falling else code)


@pytest.mark.parametrize("first, second, worst", [(0.05, 0.06, 20), (0.06, 0.05, 5)])
def test_trim_larger_of_two_bumps(first, second, worst):
    _, step, code = measure.trim_figures(thresholds(bumped((5, first), (20, second))), 1.0)
    assert step == pytest.approx(0.06, rel=1e-9)
    assert code == worst


@pytest.mark.parametrize("code, width, falling", [(3, -0.01, False), (27, -0.01, False), (3, -0.01, True), (12, 0.0, False)])
def test_trim_step_the_wrong_way_fails(code, width, falling):
    table = thresholds(bumped((code, width)))
    if falling:
        table = reverse(table)
    with pytest.raises(MeasureError, match="wrong way"):
        measure.trim_figures(table, 1.0)


@pytest.mark.parametrize("centre, short_side", [(1.05, "high"), (0.95, "low")])
def test_trim_span_is_the_shorter_side(centre, short_side):
    span = measure.trim_figures(thresholds([0.04] * 31), centre)[0]
    low, high = centre - 0.4, 0.4 + 31 * 0.04 - centre
    assert span == pytest.approx(min(low, high), rel=1e-9)
    assert (high < low) == (short_side == "high")


def test_trim_short_table_fails():
    table = thresholds([0.039] * 31)
    del table[31]
    with pytest.raises(MeasureError, match="codes 0 to 31"):
        measure.trim_figures(table, 1.0)


@pytest.mark.parametrize("code", [7, None])
def test_trim_nan_fails(code):
    table = thresholds([0.039] * 31)
    centre = 1.0
    if code is None:
        centre = math.nan
    else:
        table[code] = math.nan
    with pytest.raises(MeasureError, match="not finite"):
        measure.trim_figures(table, centre)


def code_lines(table):
    return [f"{code} {value:.9g}" for code, value in table.items()]


ANCHORS = (0, 10, 21, 31)


def write_trim(folder, steps, centre=0.4 + 15.5 * 0.039, baselines=None, anchors=None, fixed_steps=(0.035,) * 31):
    """The files of a trim run whose firing charges lie on a straight line through the DC baselines."""
    table = thresholds(steps)
    offsets = {code: -GAIN * charge for code, charge in table.items()}
    lines = code_lines(offsets) if baselines is None else baselines
    (folder / "trim_codes.txt").write_text("\n".join(["code baseline"] + lines) + "\n")
    if anchors is None:
        anchors = [f"{code} {offsets[code]:.9g} {table[code]:.9g}" for code in ANCHORS]
    (folder / "trim_anchors.txt").write_text("\n".join(["code baseline charge"] + anchors) + "\n")
    (folder / "trim_untrimmed.txt").write_text(f"baseline charge\n{-GAIN * centre:.9g} {centre:.9g}\n")
    (folder / "trim_gain.txt").write_text(f"volts_per_fc\n{GAIN}\n")
    fixed = {code: -GAIN * charge for code, charge in thresholds(fixed_steps, centre - 15.5 * 0.035).items()}
    (folder / "trim_codes_fixed.txt").write_text("\n".join(["code baseline"] + code_lines(fixed)) + "\n")


def run_trim(folder, capsys):
    status = measure.main(["trim", "--dir", str(folder)])
    return status, capsys.readouterr().out


def test_trim_command_prints_the_figures(tmp_path, capsys):
    write_trim(tmp_path, bumped((12, 0.0395)))
    status, out = run_trim(tmp_path, capsys)
    assert status == 0
    figures = printed(out)
    assert figures == {"span_fc": "0.604500", "step_fc": "0.039500", "step_mean_fc": "0.039016",
                       "span_fixed_fc": "0.542500", "step_fixed_fc": "0.035000"}
    assert "largest step from code 12 to 13" in out


def test_trim_command_prints_every_code(tmp_path, capsys):
    write_trim(tmp_path, bumped((12, 0.0395)))
    status, out = run_trim(tmp_path, capsys)
    rows = {int(line.split()[0]): line.split()[1:] for line in out.splitlines() if line.split()[0].isdigit()}
    assert sorted(rows) == list(range(32))
    assert rows[0] == ["0.400000", "0.400000"]
    assert rows[13] == ["0.907500", "0.039500"]
    assert rows[21] == ["1.219500", "0.039000", "1.219500"]
    assert rows[31] == ["1.609500", "0.039000", "1.609500"]


def test_trim_command_follows_a_curved_conversion(tmp_path, capsys):
    # firing charges bowed against the offsets, through four anchors of a cubic
    write_trim(tmp_path, [0.039] * 31)
    offsets = {code: -0.036 - 0.0037 * code for code in range(32)}
    charge = {code: 0.02 - 10.4 * offset - 0.7 * offset ** 2 for code, offset in offsets.items()}
    write_trim(tmp_path, [0.039] * 31, centre=charge[15] + 0.001, baselines=code_lines(offsets),
               anchors=[f"{code} {offsets[code]:.9g} {charge[code]:.12g}" for code in ANCHORS])
    status, out = run_trim(tmp_path, capsys)
    steps = [charge[code + 1] - charge[code] for code in range(31)]
    assert status == 0
    assert float(printed(out)["step_fc"]) == pytest.approx(max(steps), abs=1e-6)
    assert float(printed(out)["span_fc"]) == pytest.approx(charge[15] + 0.001 - charge[0], abs=1e-6)


def garbled(lines, fault):
    lines = list(lines)
    if fault == "missing":
        del lines[9]
    elif fault == "duplicated":
        lines[9] = lines[8]
    elif fault == "nan":
        lines[9] = "9 nan"
    elif fault == "words":
        lines[9] = "9 baseline"
    elif fault == "short line":
        lines[9] = "9"
    elif fault == "outside":
        lines[9] = "32 -0.0713"
    elif fault == "fraction":
        lines[9] = "9.5 -0.0713"
    return lines


@pytest.mark.parametrize("fault", ["missing", "duplicated", "nan", "words", "short line", "outside", "fraction"])
def test_trim_command_fails_on_a_garbled_table(tmp_path, capsys, fault):
    offsets = {code: -GAIN * charge for code, charge in thresholds([0.039] * 31).items()}
    write_trim(tmp_path, [0.039] * 31, baselines=garbled(code_lines(offsets), fault))
    status, out = run_trim(tmp_path, capsys)
    assert status == 1
    assert "step_fc" not in printed(out) and "Error:" in out


def test_trim_command_fails_on_an_anchor_without_a_bracket(tmp_path, capsys):
    write_trim(tmp_path, [0.039] * 31, anchors=["0 -0.038 0.4", "10 -0.07505 nan", "31 -0.1529 1.609"])
    status, out = run_trim(tmp_path, capsys)
    assert status == 1 and "trim_anchors.txt, line 3" in out and "step_fc" not in printed(out)


def test_trim_command_fails_without_the_untrimmed_threshold(tmp_path, capsys):
    write_trim(tmp_path, [0.039] * 31)
    (tmp_path / "trim_untrimmed.txt").write_text("baseline charge\n-0.095 nan\n")
    status, out = run_trim(tmp_path, capsys)
    assert status == 1 and "charge is not finite" in out


@pytest.mark.parametrize("falling", [False, True])
def test_trim_command_fails_on_an_offset_the_wrong_way(tmp_path, capsys, falling):
    table = thresholds(bumped((12, -0.005)))
    if falling:
        table = reverse(table)
    write_trim(tmp_path, [0.039] * 31, baselines=code_lines({code: -GAIN * charge for code, charge in table.items()}))
    status, out = run_trim(tmp_path, capsys)
    assert status == 1
    assert f"from code {18 if falling else 12} to {19 if falling else 13}" in out and "step_fc" not in printed(out)


@pytest.mark.parametrize("name", ["trim_anchors.txt", "trim_untrimmed.txt", "trim_gain.txt", "trim_codes.txt",
                                  "trim_codes_fixed.txt"])
def test_trim_command_needs_every_file(tmp_path, capsys, name):
    write_trim(tmp_path, [0.039] * 31)
    (tmp_path / name).unlink()
    status, out = run_trim(tmp_path, capsys)
    assert status == 1 and f"{name} does not exist" in out


# noise budget: tests/cases/enc holds 1 nV per electron and three drawn instances of 1300, 800 and 500 e;
# tests/cases/enc/extracted an extracted preamplifier whose three input fingers give 600 e, beside 1000, 800, 400 and 300 e

def noise_lines(shares):
    """print all of a noise2 plot for instances given as {name: V rms of each of its devices' generators}."""
    lines, total = [], 0.0
    for device, generators in shares.items():
        power = sum(value ** 2 for value in generators.values())
        total += power
        lines.append(f"onoise_total{device} = {math.sqrt(power):.10e}")
        lines += [f"onoise_total{device}{generator} = {value:.10e}" for generator, value in generators.items()]
    return [f"onoise_total = {math.sqrt(total):.10e}"] + lines


def copy_case(name, folder):
    for path in (CASES / name).iterdir():
        if path.is_file():
            shutil.copy(path, folder / path.name)


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def run_enc(folder, capsys):
    status = measure.main(["enc", "--dir", str(folder)])
    out = capsys.readouterr().out
    return status, out, [line.split(None, 1) for line in out.splitlines()[1:] if line.startswith("  ")]


def test_enc_case_ranks_the_instances(capsys):
    status, out, rows = run_enc(CASES / "enc", capsys)
    assert status == 0
    assert "output noise 1606.2 e" in out
    assert rows == [["1300.0", "xdut.xloops.xshaper.xr1"], ["800.0", "rshot"], ["500.0", "xdut.xloops.xpre.xmin"]]


@pytest.mark.parametrize("first, second", [(3e-7, 4e-7), (4e-7, 3e-7)])
def test_enc_ranks_in_both_orders(tmp_path, capsys, first, second):
    shares = {".m.xdut.xa.xm1.msky130_fd_pr__nfet_01v8": {".id": first, ".1overf": 0.0},
              ".m.xdut.xb.xm2.msky130_fd_pr__pfet_01v8": {".id": second, ".1overf": 0.0}}
    (tmp_path / "enc_noise.txt").write_text("\n".join(noise_lines(shares)) + "\n")
    (tmp_path / "enc_gain.txt").write_text("volts_per_electron\n1e-9\n")
    (tmp_path / "cells.spice").write_text(
        "* a\n.subckt a in\nXM1 in in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n"
        "* b\n.subckt b in\nXM2 in in 0 0 sky130_fd_pr__pfet_01v8 w=1 l=1\n.ends\n")
    (tmp_path / "run.sp").write_text("* enc\n.include cells.spice\n.subckt core in\nxa in a\nxb in b\n.ends\nxdut in core\n.end\n")
    status, out, rows = run_enc(tmp_path, capsys)
    assert status == 0 and "output noise 500.0 e" in out
    expected = [[f"{first * 1e9:.1f}", "xdut.xa.xm1"], [f"{second * 1e9:.1f}", "xdut.xb.xm2"]]
    assert rows == sorted(expected, key=lambda row: -float(row[0]))


def test_enc_merges_the_fingers_of_an_extracted_device(capsys):
    status, out, rows = run_enc(CASES / "enc" / "extracted", capsys)
    assert status == 0 and "output noise 1500.0 e" in out
    assert rows == [["1000.0", "xdut.xloops.xshaper.xr1"],
                    ["800.0", "xdut.xloops.xpre: pfet_01v8 d=out g=vbp s=vdda b=vdda"],
                    ["600.0", "xdut.xloops.xpre: nfet_01v8_lvt d=source g=in s=vss b=vss (3 devices)"],
                    ["400.0", "rshot"],
                    ["300.0", "xdut.xloops.xpre: pfet_01v8 d=out g=in s=vdda b=vdda"]]


def test_enc_keeps_fingers_on_other_nets_apart(tmp_path, capsys):
    copy_case("enc/extracted", tmp_path)
    edit(tmp_path / "cells.spice", "X11 source in vss vss", "X11 source vbp vss vss")
    status, out, rows = run_enc(tmp_path, capsys)
    assert status == 0
    assert ["447.2", "xdut.xloops.xpre: nfet_01v8_lvt d=source g=in s=vss b=vss (2 devices)"] in rows
    assert ["400.0", "xdut.xloops.xpre: nfet_01v8_lvt d=source g=vbp s=vss b=vss"] in rows


@pytest.mark.parametrize("change", ["missing_device", "missing_instance", "missing_cells", "missing_deck", "garbled",
                                    "open_quote", "three_nodes", "digit", "other_subcircuit"])
def test_enc_refuses_a_netlist_it_cannot_read(tmp_path, capsys, change):
    copy_case("enc/extracted", tmp_path)
    cells = tmp_path / "cells.spice"
    if change == "missing_device":
        edit(cells, "X11 source in vss vss", "X13 source in vss vss")
    elif change == "missing_instance":
        edit(tmp_path / "run.sp", "xpre vdda vss in out vbp preamp", "")
    elif change == "missing_cells":
        cells.unlink()
    elif change == "missing_deck":
        (tmp_path / "run.sp").unlink()
    elif change == "other_subcircuit":
        edit(cells, ".subckt preamp vdda", ".subckt preamp2 vdda")
    elif change == "garbled":
        edit(cells, "X5 vss in source vss sky130_fd_pr__nfet_01v8_lvt", "X5")
    elif change == "open_quote":
        edit(cells, "ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35\nX7", "ad='1.45 pd=10.29\nX7")
    elif change == "three_nodes":
        edit(cells, "X5 vss in source vss", "X5 vss in source")
    elif change == "digit":
        edit(cells, "X3 out vbp", "3 out vbp")
    status, out, rows = run_enc(tmp_path, capsys)
    assert status == 1 and out.startswith("Error:") and not rows


@pytest.mark.parametrize("change", ["total", "generator", "gain", "garble", "drop_total", "no_gain"])
def test_enc_refuses_a_budget_that_does_not_add_up(tmp_path, capsys, change):
    copy_case("enc", tmp_path)
    noise = (tmp_path / "enc_noise.txt").read_text().splitlines()
    if change == "total":
        noise = [line.replace("onoise_total = 1.606", "onoise_total = 1.706") for line in noise]
    elif change == "generator":
        noise = [line.replace("rbody_thermal = 1.2", "rbody_thermal = 1.1") for line in noise]
    elif change == "garble":
        noise.insert(3, "onoise_total_rshot 8.0e-07")
    elif change == "drop_total":
        noise = [line for line in noise if not line.startswith("onoise_total =")]
    (tmp_path / "enc_noise.txt").write_text("\n".join(noise) + "\n")
    if change == "gain":
        (tmp_path / "enc_gain.txt").write_text("volts_per_electron\n0\n")
    elif change == "no_gain":
        (tmp_path / "enc_gain.txt").unlink()
    status, out, rows = run_enc(tmp_path, capsys)
    assert status == 1 and out.startswith("Error:") and not rows

