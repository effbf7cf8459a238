import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import deck_run  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_set_params_replaces_only_a_named_parameter():
    text = "* title\n.param level_cm=1.4\nr1 a b 1k\n"
    assert ".param level_cm=1.25\n" in deck_run.set_params(text, {"level_cm": 1.25})
    with pytest.raises(MeasureError):
        deck_run.set_params(text, {"level_dp": 1.25})


def test_expand_writes_project_includes_in_place(tmp_path, monkeypatch):
    monkeypatch.setattr(deck_run, "ROOT", tmp_path)
    (tmp_path / "inner.spice").write_text("r1 a b $ROOT\n")
    (tmp_path / "deck.sp").write_text("* deck\n.include inner.spice\n.include /elsewhere/models.spice\n")
    text = deck_run.expand(tmp_path / "deck.sp", {"$ROOT": "/project"})
    assert "r1 a b /project" in text
    assert ".include /elsewhere/models.spice" in text


def test_expand_refuses_a_deck_that_includes_a_deck(tmp_path, monkeypatch):
    monkeypatch.setattr(deck_run, "ROOT", tmp_path)
    (tmp_path / "other.sp").write_text("* other\n")
    (tmp_path / "deck.sp").write_text("* deck\n.include other.sp\n")
    with pytest.raises(MeasureError):
        deck_run.expand(tmp_path / "deck.sp", {})


DIVIDER = """* divider
$SIGNOFF_HEADER
.param top=1.0
v1 in 0 {top}
r1 in out 1k
r2 out 0 3k
.control
op
let half = v(out)
print half
.endc
.end
"""


@pytest.fixture
def signoff_environment(tmp_path, monkeypatch):
    (tmp_path / "header.spice").write_text("* no models\n")
    monkeypatch.setenv("SIGNOFF_HEADER", f".include {tmp_path / 'header.spice'}")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    decks = tmp_path / "decks"
    decks.mkdir()
    (decks / "divider.sp").write_text(DIVIDER)
    (tmp_path / "run").mkdir()
    return decks, tmp_path / "run"


def test_run_deck_returns_printed_values(signoff_environment):
    decks, folder = signoff_environment
    assert deck_run.run_deck("divider", folder, ["half"], decks=decks)["half"] == pytest.approx(0.75)
    assert deck_run.run_deck("divider", folder, ["half"], {"top": 2.0}, decks=decks)["half"] == pytest.approx(1.5)
    assert (folder / ".spiceinit").read_text().startswith("set num_threads=1")


def test_run_deck_fails_on_a_missing_value(signoff_environment):
    decks, folder = signoff_environment
    with pytest.raises(MeasureError, match="printed no quarter"):
        deck_run.run_deck("divider", folder, ["half", "quarter"], decks=decks)


def test_run_deck_fails_on_an_ngspice_error(signoff_environment):
    decks, folder = signoff_environment
    (decks / "broken.sp").write_text(DIVIDER.replace("op\n", "op\nlet half = v(nowhere)\n"))
    with pytest.raises(MeasureError):
        deck_run.run_deck("broken", folder, ["half"], decks=decks)


def test_run_deck_fails_outside_signoff(signoff_environment, monkeypatch):
    decks, folder = signoff_environment
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(MeasureError, match="SIGNOFF_HEADER"):
        deck_run.run_deck("divider", folder, ["half"], decks=decks)
