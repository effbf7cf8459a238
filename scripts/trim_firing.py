#!/usr/bin/env python3
"""Interpolated firing charges of the trim bench against a bisection at every code, from runs with trim_full=1."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, read_table, trim_figures, trim_thresholds  # noqa: E402

TOLERANCE_FC = 0.0001


def bisected(folder):
    table = read_table(folder / "trim_bisected.txt", ["code", "charge"], 32, False)
    if sorted(table["code"]) != list(range(32)):
        raise MeasureError(f"{folder / 'trim_bisected.txt'} needs codes 0 to 31 once each")
    return {round(code): charge for code, charge in zip(table["code"], table["charge"])}


def differences(folder):
    """Each code's interpolated and bisected firing charge, and the figures of both, in fC."""
    firing, _, centre = trim_thresholds(folder)
    searched = bisected(folder)
    rows = [(code, firing[code], searched[code]) for code in range(32)]
    return rows, trim_figures(firing, centre), trim_figures(searched, centre)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", help="run folders of the trim bench")
    arguments = parser.parse_args(argv)
    worst_of_all, status = 0.0, 0
    for folder in map(Path, arguments.runs):
        try:
            rows, interpolated, searched = differences(folder)
        except MeasureError as error:
            print(f"{folder.name}: Error: {error}")
            status = 1
            continue
        print(f"{folder.name}")
        print(f"{'code':>4}  {'interpolated':>12}  {'bisected':>9}  {'difference':>10}  {'step int.':>9}  {'step bis.':>9}")
        for code, mine, theirs in rows:
            steps = ("", "") if code == 0 else (f"{mine - rows[code - 1][1]:9.6f}", f"{theirs - rows[code - 1][2]:9.6f}")
            print(f"{code:4d}  {mine:12.6f}  {theirs:9.6f}  {mine - theirs:+10.6f}  {steps[0]:>9}  {steps[1]:>9}")
        worst = max(abs(mine - theirs) for _, mine, theirs in rows)
        worst_of_all = max(worst_of_all, worst)
        print(f"largest difference {worst:.6f} fC")
        print(f"span {interpolated[0]:.6f} fC interpolated, {searched[0]:.6f} fC bisected")
        print(f"largest step {interpolated[1]:.6f} fC interpolated (code {interpolated[2]}), "
              f"{searched[1]:.6f} fC bisected (code {searched[2]})")
        print()
    print(f"largest difference over every run {worst_of_all:.6f} fC, against {TOLERANCE_FC} fC")
    if worst_of_all > TOLERANCE_FC:
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
