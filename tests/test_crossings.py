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


ROOT = Path(__file__).resolve().parents[1]


def make_list(name):
    """The words of one variable of the Makefile."""
    for line in (ROOT / "Makefile").read_text().splitlines():
        if line.startswith(f"{name} :="):
            return line.split(":=", 1)[1].split()
    raise AssertionError(f"the Makefile sets no {name}")


def test_crossings_run_every_bench_with_a_row():
    channel = tomllib.loads((ROOT / "signoff" / "channel.toml").read_text())
    limits = tomllib.loads((ROOT / "signoff" / "channel.limits.toml").read_text())
    fixed = {bench["name"] for bench in channel["bench"] if "no_corners" in bench}
    with_rows = {spec["figure"].split(".")[0] for spec in channel.get("spec", []) + limits["spec"]} - fixed
    config = tomllib.loads((ROOT / "benches" / "crossings.toml").read_text())
    benches = make_list("CROSSING_BENCHES")
    assert {"function", "wake"} <= with_rows
    assert with_rows <= set(benches)
    assert set(benches) <= {bench["name"] for bench in config["bench"]}


def test_crossings_leave_out_the_sign_off_corners():
    limits = tomllib.loads((ROOT / "signoff" / "channel.limits.toml").read_text())
    config = tomllib.loads((ROOT / "benches" / "crossings.toml").read_text())

    def point(corner):
        return (corner["process"], corner["vdd"], corner["temp"], corner.get("res"), corner.get("cap"))

    crossings = {corner["name"]: point(corner) for corner in config["corner"]}
    assert set(make_list("CROSSINGS")) == set(crossings)
    assert not set(crossings.values()) & {point(corner) for corner in limits["corner"]}
