import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    library = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
    program = tmp_path_factory.mktemp("model") / "wake_bench.vvp"
    sources = [ROOT / "model/wake_bench.sv", ROOT / "model/channel_model.sv", ROOT / "rtl/wake_seq.sv",
               library / "primitives.v", library / "sky130_fd_sc_hd.v"]
    subprocess.run(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", "wake_bench", "-o", str(program),
                    *map(str, sources)], check=True)
    return program


def test_default_model_wakes_as_its_tt_run(bench, tmp_path):
    record = tmp_path / "wake.txt"
    subprocess.run(["vvp", "-n", str(bench), f"+record={record}", "+record_ns=3500"], check=True, capture_output=True)
    data = measure.read_table(record, ["dpdn_ref", "dpdn_wake", "dpdn_quiet", "mon", "en"])
    whole, _, threshold, volts_per_fc = measure.wake_time(data["time"], data["dpdn_ref"], data["dpdn_wake"],
                                                          data["dpdn_quiet"], data["mon"], data["en"], 0.5, 100e-9)
    assert whole == pytest.approx(1.391e-6, abs=0.01e-6)
    assert threshold < whole
    assert volts_per_fc == pytest.approx(0.090, rel=0.05)


def test_unknown_parameter_stops_the_model(bench, tmp_path):
    run = subprocess.run(["vvp", "-n", str(bench), f"+record={tmp_path / 'wake.txt'}", f"+model_params={CASES / 'unknown.txt'}"],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "unknown parameter" in run.stdout + run.stderr


def test_missing_parameter_file_stops_the_model(bench, tmp_path):
    run = subprocess.run(["vvp", "-n", str(bench), f"+record={tmp_path / 'wake.txt'}", f"+model_params={tmp_path / 'none.txt'}"],
                         capture_output=True, text=True)
    assert run.returncode != 0
