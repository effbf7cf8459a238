import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import trim_curve  # noqa: E402
from trim_curve import CurveError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "trim"


def offset_of(code):
    # the binary DAC's carries leave its DC table slightly uneven
    return -0.036 - 0.00373 * code - 0.000004 * bin(code).count("1")


def known_curve(offset, degree=3):
    # a firing charge with a trend of about 1.5% across the span
    terms = [0.02, -10.4, -0.7, 2.0]
    return sum(weight * offset ** power for power, weight in enumerate(terms[:degree + 1]))


def write_table(path, rows, header):
    path.write_text(header + "\n" + "".join(" ".join(f"{value:.9g}" for value in row) + "\n" for row in rows))


@pytest.mark.parametrize("degree, codes", [(1, (0, 31)), (2, (0, 16, 31)), (2, (0, 8, 16, 24, 31)), (3, (0, 8, 16, 31)),
                                           (3, (31, 2, 20, 12))])
def test_known_curve_at_every_code(degree, codes):
    offsets = {code: offset_of(code) for code in range(32)}
    anchors = [(offsets[code], known_curve(offsets[code], degree)) for code in codes]
    charges = trim_curve.firing_charges(offsets, anchors)
    for code in range(32):
        assert charges[code] == pytest.approx(known_curve(offsets[code], degree), abs=1e-12)


def test_line_through_two_anchors_misses_the_bow():
    # a straight line between the ends of c x^2 misses its middle by c (width / 2)^2
    offsets = {code: -0.036 - 0.004 * code for code in range(32)}
    anchors = [(offsets[code], 3.0 * offsets[code] ** 2) for code in (0, 30)]
    charges = trim_curve.firing_charges(offsets, anchors)
    assert charges[15] - 3.0 * offsets[15] ** 2 == pytest.approx(3.0 * 0.06 ** 2, rel=1e-9)


def test_two_anchors_are_a_straight_line():
    charge = trim_curve.conversion([(-0.15, 1.6), (-0.05, 0.5)])
    assert charge(-0.1) == pytest.approx(1.05)
    assert charge(-0.15) == pytest.approx(1.6)
    assert charge(-0.2) == pytest.approx(2.15)


def test_tables_from_files(tmp_path):
    write_table(tmp_path / "codes.txt", [(code, offset_of(code)) for code in range(32)], "code baseline")
    write_table(tmp_path / "anchors.txt", [(code, offset_of(code), known_curve(offset_of(code), 2)) for code in (31, 0, 16)],
                "code baseline charge")
    offsets = trim_curve.read_offsets(tmp_path / "codes.txt")
    anchors = trim_curve.read_anchors(tmp_path / "anchors.txt")
    assert [offset for offset, _ in anchors] == pytest.approx(sorted(offset_of(code) for code in (0, 16, 31)))
    charges = trim_curve.firing_charges(offsets, anchors)
    assert charges[31] - charges[0] == pytest.approx(known_curve(offset_of(31), 2) - known_curve(offset_of(0), 2), abs=1e-7)


@pytest.mark.parametrize("name", ["codes_missing_code.txt", "codes_garbled.txt", "codes_nan.txt", "codes_twice.txt",
                                  "codes_not_monotonic.txt", "codes_no_header.txt", "no_such_table.txt"])
def test_broken_code_table_fails(name):
    with pytest.raises(CurveError):
        trim_curve.read_offsets(CASES / name)


@pytest.mark.parametrize("name", ["anchors_one.txt", "anchors_same_offset.txt", "anchors_not_monotonic.txt",
                                  "anchors_garbled.txt", "no_such_table.txt"])
def test_broken_anchor_table_fails(name):
    with pytest.raises(CurveError):
        trim_curve.read_anchors(CASES / name)


def test_codes_far_outside_the_anchors_fail():
    offsets = {code: offset_of(code) for code in range(32)}
    anchors = [(offsets[8], 0.7), (offsets[24], 1.3)]
    with pytest.raises(CurveError):
        trim_curve.firing_charges(offsets, anchors)
    inside = [(offsets[0] + 0.001, 0.38), (offsets[31] - 0.001, 1.58)]
    assert len(trim_curve.firing_charges(offsets, inside)) == 32
