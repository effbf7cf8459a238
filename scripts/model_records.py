#!/usr/bin/env python3
"""Records of the channel model that are too long for CI: threshold scan, linearity, wake-up against sleep length, trim search."""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from agreement import MODEL_SOURCES, ROOT, read_params  # noqa: E402
from measure import ELECTRONS_PER_FC, MeasureError, read_table, wake_time  # noqa: E402

SLEEPS_US = [0.1, 0.3, 1, 3, 10, 30, 100]
BEGIN, END = ".. records begin", ".. records end"


# arithmetic

def normal_cdf(value):
    return 0.5 * (1 + math.erf(value / math.sqrt(2)))


def s_curve(points):
    """Threshold and width (sigma) in fC of the fraction fired against charge, by least squares on a grid.

    points are (charge, fired, trials).
    """
    if len(points) < 5:
        raise MeasureError("an S-curve needs five charges or more")
    fractions = [(charge, fired / trials) for charge, fired, trials in points if trials > 0]
    if fractions[0][1] > 0.2 or fractions[-1][1] < 0.8:
        raise MeasureError("the scan does not reach from below 20% to above 80% fired")
    charges = [charge for charge, _ in fractions]
    span = charges[-1] - charges[0]

    def error(centre, width):
        return sum((fraction - normal_cdf((charge - centre) / width)) ** 2 for charge, fraction in fractions)

    best = None
    centre_range, width_range = (charges[0], charges[-1]), (span / 200, span)
    for _ in range(6):
        centres = [centre_range[0] + (centre_range[1] - centre_range[0]) * index / 20 for index in range(21)]
        widths = [width_range[0] + (width_range[1] - width_range[0]) * index / 20 for index in range(21)]
        best = min(((centre, width) for centre in centres for width in widths), key=lambda pair: error(*pair))
        centre_step, width_step = centres[1] - centres[0], widths[1] - widths[0]
        centre_range = (best[0] - centre_step, best[0] + centre_step)
        width_range = (max(span / 1000, best[1] - width_step), best[1] + width_step)
    return best


def linearity(points, small_fc=2.0):
    """Gain in V/fC through the origin from charges up to small_fc, and each charge's departure from it."""
    small = [(charge, peak) for charge, peak in points if charge <= small_fc]
    if len(small) < 2:
        raise MeasureError(f"fewer than two charges up to {small_fc:g} fC")
    gain = sum(charge * peak for charge, peak in small) / sum(charge * charge for charge, _ in small)
    if not gain > 0:
        raise MeasureError(f"the gain is {gain:.3g} V/fC")
    return gain, [(charge, peak, peak / (gain * charge) - 1) for charge, peak in points]


def linear_range(departures, limit=0.05):
    """The largest charge below which every charge stays within limit of the line."""
    reach = None
    for charge, _, departure in sorted(departures):
        if abs(departure) > limit:
            return reach
        reach = charge
    return reach


def trim_summary(rows, target_fc):
    """Spread of the thresholds before and after the search, the worst error after it, and codes at an end."""
    if len(rows) < 2:
        raise MeasureError("a trim record needs two channels or more")

    def sigma(values):
        mean = sum(values) / len(values)
        return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))

    before = [row["untrimmed"] for row in rows]
    after = [row["trimmed"] for row in rows]
    worst = max(abs(value - target_fc) for value in after)
    ends = sum(1 for row in rows if row["code"] in (0, 31))
    return sigma(before), sigma(after), worst, ends


def enc_electrons(values_path):
    """ENC figures of an enc run's values.csv, by where they were taken."""
    path = Path(values_path)
    if not path.is_file():
        raise MeasureError(f"{path} does not exist; run the enc bench first")
    found = {}
    with path.open() as stream:
        for row in csv.DictReader(stream):
            if row.get("row") == "enc":
                try:
                    found[row["where"]] = float(row["value"])
                except (KeyError, ValueError):
                    raise MeasureError(f"{path}: cannot read {row}") from None
    if not found:
        raise MeasureError(f"{path} holds no enc figure")
    return found


# runs

def compile_bench(folder, top, defines=()):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    program = folder / f"{top}.vvp"
    sources = [ROOT / "model" / f"{top}.sv", *MODEL_SOURCES, library / "primitives.v", library / "sky130_fd_sc_hd.v"]
    run = subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", *defines, "-s", top, "-o", str(program),
                          *map(str, sources)], capture_output=True, text=True)
    if run.returncode != 0:
        raise MeasureError(f"iverilog: {run.stderr.strip()}")
    return program


def simulate(program, folder, arguments):
    run = subprocess.run(["vvp", "-n", str(program), *arguments], cwd=folder, capture_output=True, text=True)
    if run.returncode != 0 or re.search(r"FATAL|ERROR", run.stdout + run.stderr):
        raise MeasureError(f"{program.name} {' '.join(arguments)}: {(run.stdout + run.stderr).strip()[-400:]}")


def read_rows(path, names):
    table = read_table(path, names, 1, False)
    return [dict(zip(table, values)) for values in zip(*table.values())]


def scan_record(folder, params, enc):
    program = compile_bench(folder, "record_bench", ["-Precord_bench.CHANNELS=1"])
    results = []
    for where, electrons in sorted(enc.items()):
        enc_fc = electrons / ELECTRONS_PER_FC
        output = folder / f"scan_{len(results)}.txt"
        simulate(program, folder, [f"+model_params={params}", "+record=scan", f"+output={output}", f"+enc_fc={enc_fc:.6f}",
                                   "+trials=40", "+spacing_ns=5000"])
        rows = read_rows(output, ["charge", "fired", "trials", "threshold"])
        centre, width = s_curve([(row["charge"], row["fired"], row["trials"]) for row in rows])
        results.append((where, electrons, enc_fc, rows[0]["threshold"], centre, width))
    return results


def linearity_record(folder, params):
    program = compile_bench(folder, "record_bench", ["-Precord_bench.CHANNELS=1"])
    output = folder / "linearity.txt"
    simulate(program, folder, [f"+model_params={params}", "+record=linearity", f"+output={output}"])
    rows = read_rows(output, ["charge", "peak"])
    return linearity([(row["charge"], row["peak"]) for row in rows])


def sleep_record(folder, params):
    program = compile_bench(folder, "wake_bench")
    results = []
    for sleep_us in SLEEPS_US + [None]:
        output = folder / f"sleep_{len(results)}.txt"
        arguments = [f"+model_params={params}", f"+record={output}"]
        if sleep_us is not None:
            arguments += [f"+sleep_ns={sleep_us * 1e3:g}", f"+awake_ns={sleep_us * 1e3 + 20000:g}"]
        simulate(program, folder, arguments)
        data = read_table(output, ["dpdn_ref", "dpdn_wake", "dpdn_quiet", "mon", "en"])
        whole, gain, threshold, _ = wake_time(data["time"], data["dpdn_ref"], data["dpdn_wake"], data["dpdn_quiet"],
                                              data["mon"], data["en"], 0.5, 100e-9)
        results.append((sleep_us, whole, gain, threshold))
    return results


def trim_record(folder, params, sigma_fc, target_fc):
    program = compile_bench(folder, "record_bench")
    output = folder / "trim.txt"
    simulate(program, folder, [f"+model_params={params}", "+record=trim", f"+output={output}", f"+sigma_fc={sigma_fc}",
                               f"+target_fc={target_fc}", "+seed=1", "+spacing_ns=5000"])
    rows = read_rows(output, ["channel", "offset", "untrimmed", "code", "trimmed"])
    return rows, trim_summary(rows, target_fc)


# page

def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    line = lambda cells: "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()
    return "\n".join([rule, line(header), rule, *map(line, rows), rule])


def records_text(run, scans, gain, departures, sleeps, trim, sigma_fc, target_fc):
    parts = []
    parts.append(f"Every record below comes from the model in Icarus, with the parameters that the ``model`` bench "
                 f"fitted in ``{run}``, and was made by ``make model-records``.")

    parts.append("Threshold scan\n~~~~~~~~~~~~~~\n\nThe input noise is added to each charge as a Gaussian draw with the "
                 "ENC of the ``enc`` run at tt (an estimate from ``.noise``), 40 trials a charge, 5 us apart. The "
                 "width is the sigma of an error function fitted to the fraction fired, and with 40 trials a charge "
                 "it is known to about 5%. Both scans use the same draws (seed 1).")
    parts.append(table(["ENC run", "ENC (e)", "ENC (fC)", "model threshold (fC)", "S-curve centre (fC)", "S-curve width (fC)"],
                       [[where, f"{electrons:.0f}", f"{enc_fc:.4f}", f"{threshold:.4f}", f"{centre:.4f}", f"{width:.4f}"]
                        for where, electrons, enc_fc, threshold, centre, width in scans]))

    reach = linear_range(departures)
    parts.append("Linearity\n~~~~~~~~~\n\nThe peak of dp - dn above its baseline for single charges 5 us apart, against "
                 f"the line through the origin fitted up to 2 fC ({gain * 1e3:.1f} mV/fC). The model stays within 5% of "
                 f"the line up to {reach:g} fC." if reach else "Linearity\n~~~~~~~~~\n\nNo charge stays within 5% of the line.")
    parts.append(table(["charge (fC)", "peak (mV)", "departure"],
                       [[f"{charge:g}", f"{peak * 1e3:.1f}", f"{departure * 100:+.1f}%"] for charge, peak, departure in departures]))

    parts.append("Wake-up against sleep length\n~~~~~~~~~~~~~~~~~~~~~~~~~~~~\n\nThe woken and quiet channels are awake for "
                 "20 us, sleep for the given time and are woken again, with the pulse train of the ``wake`` bench. The "
                 "last row wakes from power-up.")
    parts.append(table(["sleep (us)", "wake_us", "gain settled (us)", "threshold settled (us)"],
                       [["power-up" if sleep is None else f"{sleep:g}", f"{whole * 1e6:.4f}", f"{gain_time * 1e6:.4f}",
                         f"{threshold * 1e6:.4f}"] for sleep, whole, gain_time, threshold in sleeps]))

    rows, (before, after, worst, ends) = trim
    parts.append("Trim search at start-up\n~~~~~~~~~~~~~~~~~~~~~~~\n\n"
                 f"Each of {len(rows)} channels draws a threshold offset with a sigma of {sigma_fc:g} fC (seed 1) and "
                 f"searches its code bit by bit from the top, firing a {target_fc:g} fC charge at each trial code. "
                 "The search keeps the last code that fires, so a channel ends up to one step below the target.")
    parts.append(table(["figure", "value"],
                       [["threshold sigma before the search", f"{before:.4f} fC"],
                        ["threshold sigma after the search", f"{after:.4f} fC"],
                        [f"largest error against {target_fc:g} fC after the search", f"{worst:.4f} fC"],
                        ["channels at code 0 or 31", str(ends)]]))
    return "\n\n".join(parts) + "\n"


def write_records(page, text):
    page = Path(page)
    content = page.read_text()
    if BEGIN not in content or END not in content:
        raise MeasureError(f"{page} has no '{BEGIN}' and '{END}' lines")
    head, rest = content.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    page.write_text(f"{head}{BEGIN}\n\n{text}\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params", required=True, help="model_params.txt of a model run")
    parser.add_argument("--enc", required=True, help="values.csv of an enc run")
    parser.add_argument("--sigma-fc", type=float, required=True, help="threshold sigma before trim, fC")
    parser.add_argument("--target-fc", type=float, default=1.0)
    parser.add_argument("--folder", default="build/model/records")
    parser.add_argument("--page", default="doc/model.rst")
    arguments = parser.parse_args(argv)
    try:
        folder = Path(arguments.folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        params = Path(arguments.params).resolve()
        read_params(params)
        scans = scan_record(folder, params, enc_electrons(arguments.enc))
        gain, departures = linearity_record(folder, params)
        sleeps = sleep_record(folder, params)
        trim = trim_record(folder, params, arguments.sigma_fc, arguments.target_fc)
        text = records_text(arguments.params, scans, gain, departures, sleeps, trim, arguments.sigma_fc, arguments.target_fc)
        write_records(arguments.page, text)
        print(text)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
