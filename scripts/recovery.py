#!/usr/bin/env python3
"""Recovery from 10 fC at release 3. Release 3 is read from a run of the sequencer alone, because the
co-simulated sequencer runs once in an ngspice process, and the recovery deck then places its charge by it."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from agreement import ROOT, environment  # noqa: E402
from deck_run import run_deck  # noqa: E402
from measure import MeasureError, main as measure  # noqa: E402

DECKS = ROOT / "benches"


def main():
    try:
        folder, level = environment()
        release = run_deck("release3", folder, ["release3_s"], decks=DECKS)["release3_s"]
        print(f"release3_us = {release * 1e6:.4f}")
        run_deck("recovery", folder, ["release3_us", "charge_lead_ns"], {"release3": release}, decks=DECKS)
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    return measure(["recovery", "--dir", str(folder), "--level", str(level)])


if __name__ == "__main__":
    sys.exit(main())
