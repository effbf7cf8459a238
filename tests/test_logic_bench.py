import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "logic"


def log(name):
    return (CASES / name).read_text()


def test_clean_run_counts_zero():
    assert logic_bench.judge(0, log("clean.log"), "failures") == 0


def test_failed_run_gives_its_count():
    assert logic_bench.judge(1, log("failed.log"), "failures") == 3


def test_count_read_under_its_own_name():
    text = "unknown_outputs = 4\nfailures = 0\n"
    assert logic_bench.summary(text, "unknown_outputs") == 4
    assert logic_bench.summary(text, "failures") == 0


def test_stop_before_the_summary_fails():
    with pytest.raises(BenchError, match="no 'failures = N' line"):
        logic_bench.judge(1, log("stopped.log"), "failures")


def test_exit_status_must_agree_with_the_count():
    # a crash after a clean summary, and a count above zero that did not stop the run
    with pytest.raises(BenchError, match="exited with 1"):
        logic_bench.judge(1, log("clean.log"), "failures")
    with pytest.raises(BenchError, match="exited with 0"):
        logic_bench.judge(0, log("failed.log"), "failures")
    with pytest.raises(BenchError, match="exited with 139"):
        logic_bench.judge(139, log("failed.log"), "failures")


def test_garbled_or_doubled_summary_fails():
    with pytest.raises(BenchError, match="not a count"):
        logic_bench.summary(log("garbled.log"), "failures")
    with pytest.raises(BenchError, match="2 'failures' lines"):
        logic_bench.summary(log("doubled.log"), "failures")


def test_missing_model_fails(tmp_path, capsys):
    status = logic_bench.main(["--model", "model/absent.sv", "--work", str(tmp_path)])
    assert status == 1
    assert "model/absent.sv is missing" in capsys.readouterr().err


def test_compile_error_fails(tmp_path, capsys):
    broken = tmp_path / "channel_model.sv"
    broken.write_text("module channel_model (\n")
    status = logic_bench.main(["--model", str(broken), "--netlist", "rtl/wake_seq.sv", "--work", str(tmp_path)])
    assert status == 1
    assert "logic_bench did not compile" in capsys.readouterr().err
