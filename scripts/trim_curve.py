"""Firing charge of every trim code from the DC offsets of dp - dn and a few codes' firing charges (anchors).

Each code changes only the current that the DAC steers between the loads, so the firing charge is one smooth
function of the DC offset for every code of a run. The function is the polynomial through the anchors.
"""

import math
from pathlib import Path

CODES = range(32)


class CurveError(Exception):
    """A table cannot give the charges: it is missing, garbled, or not monotonic."""


def _rows(path, columns, least):
    path = Path(path)
    if not path.is_file():
        raise CurveError(f"{path} does not exist")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines or lines[0] != columns:
        raise CurveError(f"{path} needs the header '{' '.join(columns)}'")
    rows = []
    for number, fields in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CurveError(f"{path}, line {number}: cannot read {' '.join(fields)!r}") from None
        if len(values) != len(columns) or not all(map(math.isfinite, values)):
            raise CurveError(f"{path}, line {number}: {' '.join(fields)!r} is not {len(columns)} finite numbers")
        rows.append(values)
    if len(rows) < least:
        raise CurveError(f"{path} holds {len(rows)} rows, fewer than {least}")
    return rows


def _code(path, value, seen):
    if value != round(value) or round(value) not in CODES or round(value) in seen:
        raise CurveError(f"{path}: code {value:g} is not one of 0 to 31 or comes twice")
    return round(value)


def read_offsets(path):
    """DC offset of dp - dn of every code 0 to 31, in V; it must move one way from code to code."""
    offsets = {}
    for code, baseline in _rows(path, ["code", "baseline"], 32):
        offsets[_code(path, code, offsets)] = baseline
    if len(offsets) != 32:
        raise CurveError(f"{path} needs codes 0 to 31 once each")
    steps = [offsets[code + 1] - offsets[code] for code in range(31)]
    if not (all(step > 0 for step in steps) or all(step < 0 for step in steps)):
        code = next(code for code, step in enumerate(steps) if step * steps[0] <= 0 or step == 0)
        raise CurveError(f"{path}: the offset does not move one way from code {code} to {code + 1}")
    return offsets


def read_anchors(path):
    """(offset in V, firing charge in fC) of each anchor, in order of offset; at least two, of distinct offsets."""
    anchors, seen = [], {}
    for code, baseline, charge in _rows(path, ["code", "baseline", "charge"], 2):
        seen[_code(path, code, seen)] = True
        anchors.append((baseline, charge))
    anchors.sort()
    if any(later[0] == earlier[0] for earlier, later in zip(anchors, anchors[1:])):
        raise CurveError(f"{path}: two anchors have the same offset")
    slopes = [(later[1] - earlier[1]) / (later[0] - earlier[0]) for earlier, later in zip(anchors, anchors[1:])]
    if not (all(slope > 0 for slope in slopes) or all(slope < 0 for slope in slopes)):
        raise CurveError(f"{path}: the firing charge does not move one way with the offset")
    return anchors


def conversion(anchors):
    """The polynomial through the anchors, in Newton's form, as a function of the offset."""
    offsets = [offset for offset, _ in anchors]
    weights = [charge for _, charge in anchors]
    for order in range(1, len(anchors)):
        for index in range(len(anchors) - 1, order - 1, -1):
            weights[index] = (weights[index] - weights[index - 1]) / (offsets[index] - offsets[index - order])

    def charge(offset):
        total = weights[-1]
        for index in range(len(anchors) - 2, -1, -1):
            total = total * (offset - offsets[index]) + weights[index]
        return total

    return charge


def firing_charges(offsets, anchors, reach=0.1):
    """Firing charge of every code, in fC, through the anchors' polynomial.

    A code may lie outside the anchors by reach of their spread at most, because the range search moves the codes
    a little after the anchors are taken, and a polynomial is not to be trusted further out.
    """
    anchors = sorted(anchors)
    low, high = anchors[0][0], anchors[-1][0]
    margin = reach * (high - low)
    if outside := [code for code, offset in offsets.items() if not low - margin <= offset <= high + margin]:
        raise CurveError(f"code {outside[0]} lies outside the anchors' offsets by more than {reach:.0%} of their spread")
    charge = conversion(anchors)
    return {code: charge(offset) for code, offset in offsets.items()}
