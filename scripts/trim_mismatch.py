#!/usr/bin/env python3
"""Largest trim step and span over the mismatch samples of one corner, from the trim bench's run folders."""

import argparse
import statistics
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError, trim_figures, trim_thresholds  # noqa: E402


def sample_figures(folder):
    """Span and largest step of one run folder, in fC."""
    firing, _, centre = trim_thresholds(folder)
    span, step, _ = trim_figures(firing, centre)
    return span, step


def summary(figures):
    """Mean, worst and sigma of the span (worst is the smallest) and of the step (worst is the largest)."""
    if len(figures) < 2:
        raise MeasureError(f"{len(figures)} samples are too few for a sigma")
    spans = [span for span, _ in figures]
    steps = [step for _, step in figures]
    return {
        "span": (statistics.mean(spans), min(spans), statistics.stdev(spans)),
        "step": (statistics.mean(steps), max(steps), statistics.stdev(steps)),
    }


def limits(path):
    """The trim rows' bounds from the specification's locked limits."""
    rows = {row["name"]: row for row in tomllib.loads(Path(path).read_text()).get("spec", [])}
    try:
        return rows["trim_span"]["min"], rows["trim_step"]["max"]
    except KeyError as error:
        raise MeasureError(f"{path} has no trim row bound {error}") from None


def sample_folders(bench, corner, count):
    folders = [Path(bench) / f"{corner}_sample_{number}" for number in range(1, count + 1)]
    if missing := [str(folder) for folder in folders if not folder.is_dir()]:
        raise MeasureError(f"no run folder {', '.join(missing)}")
    return folders


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", help="folder that holds the trim bench's run folders")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--limits", default=str(Path(__file__).resolve().parent.parent / "signoff" / "channel.limits.toml"))
    arguments = parser.parse_args(argv)
    try:
        figures = [sample_figures(folder) for folder in sample_folders(arguments.bench, arguments.corner, arguments.samples)]
        table = summary(figures)
        span_min, step_max = limits(arguments.limits)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    print(f"{'sample':>6}  {'span fC':>8}  {'step fC':>8}")
    for number, (span, step) in enumerate(figures, 1):
        print(f"{number:6d}  {span:8.5f}  {step:8.5f}")
    for name, (mean, worst, sigma) in table.items():
        print(f"{name}_mean_fc = {mean:.5f}")
        print(f"{name}_worst_fc = {worst:.5f}")
        print(f"{name}_sigma_fc = {sigma:.5f}")
    misses = sum(1 for span, step in figures if span < span_min or step > step_max)
    print(f"samples_missing_a_trim_limit = {misses}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
