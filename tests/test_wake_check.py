import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from measure import MeasureError  # noqa: E402
import wake_check  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "wake"
PERIOD = 25e-9
EN_TIME = 100e-9
HIGH = 1.8


def wake_record(ready_edge, step=0.5e-9, stop=2.0e-6):
    """Clock at the pin, en rising at 100 ns and ready rising 1 ns after the given clock edge after en."""
    times = [index * step for index in range(round(stop / step) + 1)]
    clock = [HIGH if (time % PERIOD) < PERIOD / 2 else 0.0 for time in times]
    en = [HIGH if time >= EN_TIME + 5e-9 else 0.0 for time in times]
    ready_time = EN_TIME + ready_edge * PERIOD + 1e-9
    ready = [HIGH if time >= ready_time else 0.0 for time in times]
    return times, clock, en, ready


def write_power(folder, ready_edge):
    times, clock, en, ready = wake_record(ready_edge)
    lines = ["time v(clk) v(en) v(ready)"] + [f"{t:.6e} {c} {e} {r}" for t, c, e, r in zip(times, clock, en, ready)]
    (folder / "power_wake.txt").write_text("\n".join(lines) + "\n")
    (folder / "power_supply.txt").write_text("ia id vdda vddd\n-0.0004 -2.5e-05 1.8 1.8\n")


def test_phase_lengths_from_the_rtl():
    assert wake_check.phase_lengths(CASES / "phases.sv") == [16, 15, 13, 8, 4]
    assert wake_check.ready_edges(CASES / "phases.sv") == 2 + 56 + 1


@pytest.mark.parametrize("name", ["phases_missing.sv", "phases_garbled.sv", "no_such_file.sv"])
def test_broken_package_fails(name):
    with pytest.raises(MeasureError):
        wake_check.phase_lengths(CASES / name)


@pytest.mark.parametrize("edge", [59, 60])
def test_on_time_ready_passes(edge):
    count, delay = wake_check.check_wake(*wake_record(edge), 0.9, 59)
    assert count == edge
    assert delay == pytest.approx(edge * PERIOD - 4e-9, abs=1e-9)


@pytest.mark.parametrize("edge", [27, 58, 61])
def test_skipped_or_late_count_fails(edge):
    # 27 is the skip seen at ff, 1.7 V, 85 C: 24 counted cycles in place of 56
    with pytest.raises(MeasureError):
        wake_check.check_wake(*wake_record(edge), 0.9, 59)


def test_ready_that_never_rises_fails():
    times, clock, en, _ = wake_record(59)
    with pytest.raises(MeasureError):
        wake_check.check_wake(times, clock, en, [0.0] * len(times), 0.9, 59)


def test_power_figure_only_on_time(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    write_power(tmp_path, 59)
    assert wake_check.main(["power", "--dir", str(tmp_path), "--rtl", str(CASES / "phases.sv")]) == 0
    printed = capsys.readouterr().out
    assert "power_mw = 0.76500" in printed
    assert "ready_edges = 59" in printed

    write_power(tmp_path, 27)
    assert wake_check.main(["power", "--dir", str(tmp_path), "--rtl", str(CASES / "phases.sv")]) == 1
    assert "power_mw" not in capsys.readouterr().out


def test_garbled_power_record_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    write_power(tmp_path, 59)
    path = tmp_path / "power_wake.txt"
    path.write_text(path.read_text().replace("v(ready)", "v(read)"))
    assert wake_check.main(["power", "--dir", str(tmp_path), "--rtl", str(CASES / "phases.sv")]) == 1
    (tmp_path / "power_supply.txt").unlink()
    write_power(tmp_path, 59)
    (tmp_path / "power_supply.txt").write_text("ia id\n-0.0004 nan\n")
    assert wake_check.main(["power", "--dir", str(tmp_path), "--rtl", str(CASES / "phases.sv")]) == 1


def write_sleep(folder, ready_high=False, clock_edge=False):
    times = [index * 0.5e-9 for index in range(701)]
    clock = [HIGH if (time % PERIOD) < PERIOD / 2 else 0.0 for time in times]
    ready = [HIGH if ready_high and time > 200e-9 else 0.0 for time in times]
    gated = [HIGH if clock_edge and 150e-9 < time < 160e-9 else 0.01 for time in times]
    lines = ["time v(clk) v(ready) v(x.gated_clk) v(x.leaf_gated_clk)"]
    lines += [f"{t:.6e} {c} {r} 0.0 {g}" for t, c, r, g in zip(times, clock, ready, gated)]
    (folder / "sleep_clock.txt").write_text("\n".join(lines) + "\n")
    (folder / "sleep_supply.txt").write_text("ia id\n-8e-09 -3.4e-07\n")


@pytest.mark.parametrize("fault", [{}, {"ready_high": True}, {"clock_edge": True}])
def test_sleep_figure_only_when_still(tmp_path, monkeypatch, capsys, fault):
    monkeypatch.setenv("SIGNOFF_VDDD", "1.8")
    write_sleep(tmp_path, **fault)
    status = wake_check.main(["sleep", "--dir", str(tmp_path)])
    printed = capsys.readouterr().out
    if fault:
        assert status == 1 and "idd_ua" not in printed
    else:
        assert status == 0 and "idd_ua = 0.34800" in printed


def test_sleep_without_level_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDD", raising=False)
    write_sleep(tmp_path)
    assert wake_check.main(["sleep", "--dir", str(tmp_path)]) == 1
