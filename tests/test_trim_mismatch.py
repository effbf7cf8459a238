import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
from measure import MeasureError  # noqa: E402
import trim_mismatch  # noqa: E402


def write_sample(folder, step, centre_offset=0.0, big_step=None):
    """A run folder whose firing charges lie on a straight line through its DC offsets, anchored at four codes."""
    folder.mkdir(parents=True)
    charges = [0.3 + step * code for code in range(32)]
    if big_step is not None:
        code, size = big_step
        charges = [charge + (size - step if index > code else 0.0) for index, charge in enumerate(charges)]
    offsets = [-0.1 * charge for charge in charges]
    lines = ["code baseline"] + [f"{code} {offset:.9f}" for code, offset in enumerate(offsets)]
    (folder / "trim_codes.txt").write_text("\n".join(lines) + "\n")
    lines = ["code baseline charge"] + [f"{code} {offsets[code]:.9f} {charges[code]:.8f}" for code in (0, 10, 21, 31)]
    (folder / "trim_anchors.txt").write_text("\n".join(lines) + "\n")
    centre = (charges[15] + charges[16]) / 2 + centre_offset
    (folder / "trim_untrimmed.txt").write_text(f"baseline charge\n-0.05 {centre:.6f}\n")


def test_known_samples(tmp_path):
    write_sample(tmp_path / "tt_sample_1", 0.039)
    write_sample(tmp_path / "tt_sample_2", 0.038, big_step=(20, 0.0415))
    figures = [trim_mismatch.sample_figures(tmp_path / f"tt_sample_{n}") for n in (1, 2)]
    assert figures[0] == pytest.approx((15.5 * 0.039, 0.039), abs=1e-5)
    assert figures[1][1] == pytest.approx(0.0415, abs=1e-5)
    table = trim_mismatch.summary(figures)
    assert table["step"][1] == pytest.approx(0.0415, abs=1e-5)
    assert table["span"][1] == pytest.approx(15.5 * 0.038, abs=1e-5)
    assert table["step"][0] == pytest.approx((0.039 + 0.0415) / 2, abs=1e-5)


@pytest.mark.parametrize("order", [(0.6, 0.04), (0.62, 0.038)])
def test_worst_in_both_orders(order):
    figures = [order, (0.62 if order[0] == 0.6 else 0.6, 0.038 if order[1] == 0.04 else 0.04)]
    for sequence in (figures, figures[::-1]):
        table = trim_mismatch.summary(sequence)
        assert table["span"][1] == pytest.approx(0.6)
        assert table["step"][1] == pytest.approx(0.04)
        assert table["span"][2] == pytest.approx(0.02 / 2 ** 0.5)


def test_centre_off_middle_shortens_one_side(tmp_path):
    write_sample(tmp_path / "tt_sample_1", 0.04, centre_offset=0.01)
    span, _ = trim_mismatch.sample_figures(tmp_path / "tt_sample_1")
    assert span == pytest.approx(15.5 * 0.04 - 0.01, abs=1e-5)


def test_missing_folder_fails(tmp_path):
    write_sample(tmp_path / "tt_sample_1", 0.039)
    with pytest.raises(MeasureError):
        trim_mismatch.sample_folders(tmp_path, "tt", 2)
    assert trim_mismatch.main([str(tmp_path), "--samples", "2"]) == 1


def test_unproven_search_fails(tmp_path):
    write_sample(tmp_path / "tt_sample_1", 0.039)
    path = tmp_path / "tt_sample_1" / "trim_anchors.txt"
    path.write_text(path.read_text().replace("\n10 ", "\n10 nan ", 1))
    with pytest.raises(MeasureError):
        trim_mismatch.sample_figures(tmp_path / "tt_sample_1")


def test_untrimmed_nan_fails(tmp_path):
    write_sample(tmp_path / "tt_sample_1", 0.039)
    (tmp_path / "tt_sample_1" / "trim_untrimmed.txt").write_text("baseline charge\n-0.05 nan\n")
    with pytest.raises(MeasureError):
        trim_mismatch.sample_figures(tmp_path / "tt_sample_1")


def test_one_sample_is_too_few():
    with pytest.raises(MeasureError):
        trim_mismatch.summary([(0.6, 0.04)])


def test_command_prints_figures(tmp_path, capsys):
    write_sample(tmp_path / "tt_sample_1", 0.039)
    write_sample(tmp_path / "tt_sample_2", 0.0395)
    assert trim_mismatch.main([str(tmp_path), "--samples", "2"]) == 0
    printed = capsys.readouterr().out
    assert "step_worst_fc = 0.03950" in printed
    assert "samples_missing_a_trim_limit = 0" in printed


def test_limits_come_from_the_locked_file(tmp_path):
    assert trim_mismatch.limits(Path(__file__).resolve().parent.parent / "signoff" / "channel.limits.toml") == (0.6, 0.04)
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "trim_span"\nmin = 0.6\n')
    with pytest.raises(MeasureError):
        trim_mismatch.limits(tmp_path / "limits.toml")
