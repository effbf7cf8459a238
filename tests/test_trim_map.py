import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import trim_map  # noqa: E402
from trim_map import MapError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "trim_map"


def ranks(name):
    return trim_map.ranks(trim_map.read_selections((CASES / name).read_text()))


def test_thermometer_ranks_each_unit_by_its_index():
    assert ranks("thermometer.log") == {unit: unit for unit in range(31)}


def test_reversed_order_is_read_from_the_bits():
    result = ranks("reversed.log")
    assert result[0] == 30
    assert result[30] == 0
    assert sorted(result.values()) == list(range(31))


def test_one_unit_too_many_fails():
    with pytest.raises(MapError, match="code 0 selects 1 units"):
        ranks("off_by_one.log")


def test_a_step_that_swaps_units_fails():
    with pytest.raises(MapError, match="from code 2 to 3"):
        ranks("unnested.log")


def test_missing_code_fails():
    with pytest.raises(MapError, match=r"codes \[17\]"):
        ranks("missing.log")


def test_unknown_bits_fail():
    with pytest.raises(MapError, match="code 20: unknown"):
        ranks("garbled.log")


def test_written_map_has_both_forms():
    text = trim_map.spice(ranks("thermometer.log"))
    assert ".param trim_rank_7=7\n" in text
    assert ".csparam trim_rank_30={trim_rank_30}\n" in text
    assert text.count(".param ") == 31 and text.count(".csparam ") == 31


def test_script_fails_on_a_bad_map(tmp_path):
    output = tmp_path / "map.spice"
    assert trim_map.main([str(CASES / "unnested.log"), "--output", str(output)]) == 1
    assert not output.exists()
    assert trim_map.main([str(CASES / "thermometer.log"), "--output", str(output)]) == 0
    assert output.read_text().startswith("* trim unit ranks")
