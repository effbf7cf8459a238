import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import model_records  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "model"


def scan(centre, width, trials=1000):
    charges = [centre + width * step / 4 for step in range(-12, 13)]
    return [(charge, round(trials * model_records.normal_cdf((charge - centre) / width)), trials) for charge in charges]


def test_s_curve_finds_centre_and_width():
    centre, width = model_records.s_curve(scan(1.0, 0.15))
    assert centre == pytest.approx(1.0, abs=0.005)
    assert width == pytest.approx(0.15, rel=0.03)


def test_s_curve_tells_a_wide_curve_from_a_narrow_one():
    _, narrow = model_records.s_curve(scan(1.0, 0.1))
    _, wide = model_records.s_curve(scan(1.0, 0.2))
    assert wide / narrow == pytest.approx(2.0, rel=0.05)


def test_s_curve_needs_both_ends():
    with pytest.raises(MeasureError):
        model_records.s_curve([point for point in scan(1.0, 0.15) if point[0] > 1.0])


def test_linearity_known_answer():
    points = [(0.5, 0.045), (1.0, 0.09), (2.0, 0.18), (10.0, 0.81), (20.0, 0.9)]
    gain, departures = model_records.linearity(points)
    assert gain == pytest.approx(0.09)
    assert departures[3][2] == pytest.approx(-0.1)
    assert departures[4][2] == pytest.approx(-0.5)
    assert model_records.linear_range(departures) == 2.0


def test_linearity_needs_small_charges():
    with pytest.raises(MeasureError):
        model_records.linearity([(10.0, 0.81), (20.0, 0.9)])


def test_trim_summary():
    rows = [{"untrimmed": 0.9, "trimmed": 0.99, "code": 12}, {"untrimmed": 1.1, "trimmed": 1.02, "code": 31},
            {"untrimmed": 1.0, "trimmed": 1.00, "code": 16}]
    before, after, worst, ends = model_records.trim_summary(rows, 1.0)
    assert before == pytest.approx(0.1)
    assert after == pytest.approx(math.sqrt(((0.99 - 1.0033333) ** 2 + (1.02 - 1.0033333) ** 2 + (1.0 - 1.0033333) ** 2) / 2))
    assert worst == pytest.approx(0.02)
    assert ends == 1


def test_enc_electrons_by_temperature():
    assert model_records.enc_electrons(CASES / "enc_values.csv") == {"tt temp=-40": 829.4, "tt temp=85": 1010.2}


@pytest.mark.parametrize("case", ["enc_garbled.csv", "none.csv"])
def test_enc_electrons_refuses_a_bad_run(case):
    with pytest.raises(MeasureError):
        model_records.enc_electrons(CASES / case)


def test_write_records_between_markers(tmp_path):
    page = tmp_path / "model.rst"
    page.write_text(f"Model\n=====\n\n{model_records.BEGIN}\n\nold\n\n{model_records.END}\n")
    model_records.write_records(page, "new\n")
    text = page.read_text()
    assert "new" in text and "old" not in text and text.startswith("Model")


def test_write_records_needs_markers(tmp_path):
    page = tmp_path / "model.rst"
    page.write_text("Model\n=====\n")
    with pytest.raises(MeasureError):
        model_records.write_records(page, "new\n")
