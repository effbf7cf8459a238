#!/usr/bin/env python3
"""Power and sleep figures of the gate-level sequencer's benches, given only when the sequencer counted as designed."""

import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, crossings, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PHASES = ["BIAS_START_CYCLES", "SETTLE_CYCLES", "RELEASE1_CYCLES", "RELEASE2_CYCLES", "RELEASE3_CYCLES"]

# two flops release the sequence's reset, and ready is registered one edge after the count ends
RELEASE_FLOPS = 2
READY_FLOP = 1


def phase_lengths(path):
    """The phase lengths in cycles from package wake_phases of the sequencer's RTL, in the order of PHASES."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist")
    package = re.search(r"\bpackage\s+wake_phases\s*;(.*?)\bendpackage\b", path.read_text(), re.S)
    if not package:
        raise MeasureError(f"{path} has no package wake_phases")
    found = dict(re.findall(r"\blocalparam\s+int\s+(\w+)\s*=\s*(\d+)\s*;", package.group(1)))
    if missing := [name for name in PHASES if name not in found]:
        raise MeasureError(f"package wake_phases of {path} has no {', '.join(missing)}")
    return [int(found[name]) for name in PHASES]


def ready_edges(path):
    """Clock edges from en to ready: the release, every phase's cycles and the ready flop."""
    return RELEASE_FLOPS + sum(phase_lengths(path)) + READY_FLOP


def wake_count(times, clock, en, ready, level):
    """Rising clock edges after en's rise up to ready's rise, and the time of ready's rise."""
    enables = crossings(times, en, level)
    if not enables:
        raise MeasureError("en never rises in the record")
    readies = [edge for edge in crossings(times, ready, level) if edge > enables[0]]
    if not readies:
        raise MeasureError("ready never rises after en")
    edges = [edge for edge in crossings(times, clock, level) if enables[0] < edge < readies[0]]
    return len(edges), readies[0] - enables[0]


def check_wake(times, clock, en, ready, level, expected):
    """ready must rise on the expected clock edge after en, or one later, because en is asynchronous."""
    count, delay = wake_count(times, clock, en, ready, level)
    if count not in (expected, expected + 1):
        raise MeasureError(f"ready rose {delay * 1e6:.4f} us after en, on clock edge {count}, "
                           f"against edge {expected} or {expected + 1} of the sequence")
    return count, delay


def check_sleep(times, ready, gated, level):
    """ready must stay low and every gated clock net still, below the logic level, over the whole record."""
    if max(ready) >= level:
        raise MeasureError(f"ready reached {max(ready):.3f} V in sleep, against a logic level of {level:.3f} V")
    for name, values in gated.items():
        if max(values) >= level:
            raise MeasureError(f"the gated clock {name} reached {max(values):.3f} V in sleep")


def _level():
    if "SIGNOFF_VDDD" not in os.environ:
        raise MeasureError("no logic level: set SIGNOFF_VDDD")
    return 0.5 * float(os.environ["SIGNOFF_VDDD"])


def _power(folder, rtl):
    expected = ready_edges(rtl)
    data = read_table(folder / "power_wake.txt", ["v(clk)", "v(en)", "v(ready)"])
    count, delay = check_wake(data["time"], data["v(clk)"], data["v(en)"], data["v(ready)"], _level(), expected)
    supply = read_table(folder / "power_supply.txt", ["ia", "id", "vdda", "vddd"], 1, False)
    power = -(supply["ia"][0] * supply["vdda"][0] + supply["id"][0] * supply["vddd"][0])
    print(f"ready_edges = {count}")
    print(f"ready_us = {delay * 1e6:.4f}")
    print(f"power_mw = {power * 1e3:.5f}")


def _sleep(folder, rtl):
    data = read_table(folder / "sleep_clock.txt", ["v(clk)", "v(ready)"])
    gated = {name: values for name, values in data.items() if "gated_clk" in name}
    if not gated:
        raise MeasureError("sleep_clock.txt holds no gated clock net")
    if not crossings(data["time"], data["v(clk)"], _level()):
        raise MeasureError("the clock at the pin never rises, so a still gated clock proves nothing")
    check_sleep(data["time"], data["v(ready)"], gated, _level())
    supply = read_table(folder / "sleep_supply.txt", ["ia", "id"], 1, False)
    print(f"idd_ua = {-(supply['ia'][0] + supply['id'][0]) * 1e6:.5f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["power", "sleep"])
    parser.add_argument("--dir", help="run folder (default $SIGNOFF_DIR)")
    parser.add_argument("--rtl", default=str(ROOT / "rtl" / "wake_seq.sv"))
    arguments = parser.parse_args(argv)
    try:
        folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise MeasureError("no run folder: give --dir or set SIGNOFF_DIR")
        {"power": _power, "sleep": _sleep}[arguments.bench](Path(folder), arguments.rtl)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
