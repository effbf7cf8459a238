import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import trim_firing  # noqa: E402


def write_run(folder, shifts=None):
    """A run whose bisected charges differ from the straight line through its anchors by shifts {code: fC}."""
    folder.mkdir(parents=True)
    charges = {code: 0.4 + 0.039 * code for code in range(32)}
    offsets = {code: -0.1 * charge for code, charge in charges.items()}
    (folder / "trim_codes.txt").write_text("code baseline\n" + "".join(f"{c} {o:.9f}\n" for c, o in offsets.items()))
    (folder / "trim_anchors.txt").write_text("code baseline charge\n" + "".join(
        f"{c} {offsets[c]:.9f} {charges[c]:.9f}\n" for c in (0, 10, 21, 31)))
    (folder / "trim_untrimmed.txt").write_text(f"baseline charge\n-0.1 {0.4 + 0.039 * 15.5:.6f}\n")
    searched = {code: charge + (shifts or {}).get(code, 0.0) for code, charge in charges.items()}
    (folder / "trim_bisected.txt").write_text("code charge\n" + "".join(f"{c} {q:.9f}\n" for c, q in searched.items()))


def test_differences_known(tmp_path):
    write_run(tmp_path / "tt", {7: 0.00004, 23: -0.00006})
    rows, interpolated, searched = trim_firing.differences(tmp_path / "tt")
    assert rows[7][1] - rows[7][2] == pytest.approx(-0.00004, abs=1e-9)
    assert rows[23][1] - rows[23][2] == pytest.approx(0.00006, abs=1e-9)
    assert interpolated[1] == pytest.approx(0.039, abs=1e-9)
    assert searched[1] == pytest.approx(0.039 + 0.00006, abs=1e-9)
    assert searched[2] == 23


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_run_in_either_order(tmp_path, capsys, order):
    write_run(tmp_path / "a", {5: 0.00003})
    write_run(tmp_path / "b", {9: -0.00015})
    assert trim_firing.main([str(tmp_path / name) for name in order]) == 1
    assert "largest difference over every run 0.000150 fC" in capsys.readouterr().out


def test_within_tolerance_passes(tmp_path, capsys):
    write_run(tmp_path / "tt", {3: 0.00009, 30: -0.00008})
    assert trim_firing.main([str(tmp_path / "tt")]) == 0
    assert "largest difference 0.000090 fC" in capsys.readouterr().out


@pytest.mark.parametrize("fault", ["missing", "short", "nan"])
def test_broken_bisection_fails(tmp_path, fault):
    write_run(tmp_path / "tt")
    path = tmp_path / "tt" / "trim_bisected.txt"
    if fault == "missing":
        path.unlink()
    elif fault == "short":
        path.write_text("\n".join(path.read_text().splitlines()[:20]) + "\n")
    else:
        path.write_text(path.read_text().replace("\n12 ", "\n12 nan\n#", 1))
    assert trim_firing.main([str(tmp_path / "tt")]) == 1
