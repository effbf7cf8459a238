import shutil
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases" / "crossings"


def figure_rows(text):
    """The list-table rows under the Figures heading, each as its list of cells."""
    section = text.split("Figures\n-------")[1].split("Runs without a figure")[0]
    rows = []
    for line in section.splitlines():
        if line.startswith("   * - "):
            rows.append([line[7:]])
        elif line.startswith("     - ") and rows:
            rows[-1].append(line[7:])
    return rows[1:]


def render(runs):
    config = tomllib.loads((CASE / "crossings.toml").read_text())
    return crossings.render(config, runs, ["gain", "walk"], "0000000")


def test_crossings_table_gives_each_figure_or_its_absence():
    text = render(CASE)
    assert figure_rows(text) == [
        ["``gain.gain_mv_fc``", "at least 70, at most 130", "mV/fC", "65.5 to 71.2 (missed)", "not measured"],
        ["``gain.peaking_ns``", "recorded", "ns", "29.448", "not measured"],
        ["``walk.walk_ns``", "", "ns", "not run", "not run"],
    ]
    failures = text.split("Runs without a figure")[1]
    assert "the measure peak0 found nothing" in failures
    assert failures.count("``walk``") == 2 and "no log" in failures
    assert failures.count("``gain``") == 1 and failures.count("``cold``") == 1


def test_crossings_table_lists_the_corners():
    text = render(CASE)
    assert "   * - ``cold``\n     - ss\n     - 1.7 V\n     - 1.7 V\n     - -40 C\n     - high" in text
    assert "   * - ``hot``\n     - ff\n     - 1.9 V\n     - 1.9 V\n     - 85 C\n     - typical" in text


def test_crossings_garbled_table_is_a_failure(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASE, runs)
    table = runs / "gain.cold" / "table.md"
    table.write_text(table.read_text().replace("| 71.2 |", "| 71.2 | extra |"))
    text = render(runs)
    assert figure_rows(text)[0][3] == "not run"
    assert "a row has 9 cells" in text.split("Runs without a figure")[1]
