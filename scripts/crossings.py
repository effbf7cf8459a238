#!/usr/bin/env python3
"""doc/crossings.rst from the runs of `make crossings`: the table.md and log that signoff sim left for each bench and crossing."""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

BENCHES = {
    "wake": "whole channel from sleep: wake-up time, residues at release 3 and the preamplifier's line margins",
    "function": "whole channel with its sequencer: hit decisions after power-on and wake-up",
    "enc": "noise of the channel with 5 pF and 100 nA, estimate from .noise",
    "threshold": "untrimmed threshold charge, without mismatch",
    "psrr": "rejection of the digital supply at the comparator input",
    "model": "channel model from block simulations: its wake-up time",
    "agreement": "channel model against the transistors",
    "gain": "preamplifier, shaper and discri: gain, peaking and the DC level table at 0 and 100 nA",
    "loops": "phase margin of the preamplifier and both shaper stages",
    "walk": "comparator timing from 1.5 to 10 fC at a 1 fC threshold",
    "trim": "trim DAC span and largest step",
    "sleep": "power-down of the bias, the comparator and the switch drivers",
    "power": "bias start, replica, switch drivers and sequencer through a whole wake-up, then the active power",
}

PASSIVES = {None: "typical", "low": "low", "high": "high"}


class TableError(Exception):
    """A table.md that cannot be read."""


def read_table(path):
    """Rows of a table.md as signoff writes it, by the name in its Row column."""
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("|")]
    if len(lines) < 2:
        raise TableError(f"{path} holds no table")
    header = [cell.strip() for cell in lines[0].strip("|").split("|")]
    for needed in ("Row", "Limit", "Least", "Greatest", "Status"):
        if needed not in header:
            raise TableError(f"{path} has no column {needed}")
    rows = {}
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise TableError(f"{path}: a row has {len(cells)} cells, the header {len(header)}")
        row = dict(zip(header, cells))
        rows[row["Row"]] = row
    return rows


def cell(row):
    """The figure of one row at one crossing, or why there is none."""
    if row is None:
        return "not run"
    status = row["Status"]
    if "not measured" in status or not row["Least"]:
        return "not measured"
    value = row["Least"] if row["Least"] == row["Greatest"] else f"{row['Least']} to {row['Greatest']}"
    return f"{value} (missed)" if "missed" in status else value


def reason(folder):
    """The first line of signoff's output for a run that gave no value."""
    log = folder / "sim.log"
    if not log.is_file():
        return "no log"
    lines = [line for line in log.read_text().splitlines() if line.strip()]
    return lines[0].replace(f"{Path.cwd()}/", "") if lines else "empty log"


def list_table(header, rows, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for line in [header] + rows:
        out.append("   * - " + line[0])
        out += [f"     - {entry}" for entry in line[1:]]
    return out


def render(config, runs, benches, commit):
    corners = config["corner"]
    names = [corner["name"] for corner in corners]
    specs = [spec for spec in config["spec"] if spec["figure"].split(".")[0] in benches]

    tables, failed = {}, {}
    for bench in benches:
        for name in names:
            table = runs / f"{bench}.{name}" / "table.md"
            try:
                tables[bench, name] = read_table(table) if table.is_file() else {}
            except TableError as error:
                tables[bench, name] = {}
                failed[bench, name] = str(error)

    out = ["Crossings", "=========", "",
           "Each block's shortest bench was run once at each crossing of process, supply, temperature and passives "
           "that the sign-off corners leave out. These runs are made by ``make crossings``, never by CI. Every figure "
           "comes from the schematic, with the preamplifier extracted from its layout. "
           f"The run was made on commit {commit}.", ""]
    out += list_table(["Crossing", "Process", "vdda", "vddd", "Temperature", "Passives"],
                      [[f"``{corner['name']}``", corner["process"], f"{corner['vdd']} V",
                        f"{corner.get('params', {}).get('vddd', corner['vdd'])} V", f"{corner['temp']} C",
                        PASSIVES[corner.get("res")]] for corner in corners])
    out += ["", "Benches", "-------", ""]
    out += list_table(["Bench", "Covers"], [[f"``{bench}``", BENCHES.get(bench, "")] for bench in benches], [15, 85])
    out += ["", "Figures", "-------", "",
            "A range gives the least and the greatest value where the bench prints one for each leakage. "
            "A figure marked missed is outside the specification's limit.", ""]

    rows = []
    for spec in specs:
        bench = spec["figure"].split(".")[0]
        found = [tables[bench, name].get(spec["name"]) for name in names]
        limit = next((row["Limit"] for row in found if row), "")
        if spec.get("stretch") and limit == "no limit":
            limit = "recorded"
        rows.append([f"``{spec['figure']}``", limit, spec.get("unit", "")] + [cell(row) for row in found])
        for name, row in zip(names, found):
            if cell(row) in ("not run", "not measured"):
                failed.setdefault((bench, name), reason(runs / f"{bench}.{name}"))
    out += list_table(["Figure", "Limit", "Unit"] + [f"``{name}``" for name in names], rows)

    if failed:
        out += ["", "Runs without a figure", "---------------------", ""]
        out += list_table(["Bench", "Crossing", "Cause printed by signoff"],
                          [[f"``{bench}``", f"``{name}``", text.replace("*", "\\*")] for (bench, name), text in failed.items()],
                          [10, 15, 75])
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="the crossings configuration")
    parser.add_argument("runs", help="folder of BENCH.CROSSING runs")
    parser.add_argument("benches", nargs="+")
    arguments = parser.parse_args(argv)
    config = tomllib.loads(Path(arguments.config).read_text())
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "unknown"
    sys.stdout.write(render(config, Path(arguments.runs), arguments.benches, commit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
