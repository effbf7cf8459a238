"""One ngspice run of a project deck outside signoff's own deck runner, for the command benches."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import MeasureError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
STARTUP = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]
LOG_ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|Timestep too small|"
                        r"no such command|Undefined parameter|Unable to open|failed!", re.M)
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def expand(path, substitutions, seen=()):
    """A deck's text with its substitutions made and the project's own includes written in place."""
    lines = []
    for line in path.read_text().splitlines():
        for key, value in substitutions.items():
            line = line.replace(key, value)
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            target = (path.parent / words[1].strip('"')).resolve()
            if ROOT in target.parents and target.suffix != ".spice" or target in seen:
                raise MeasureError(f"{path}: cannot include {target}")
            if ROOT in target.parents:
                lines += expand(target, substitutions, seen + (target,)).splitlines()
                continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def set_params(text, values):
    for name, value in values.items():
        text, count = re.subn(rf"^(\.param\b.*\b{name}=)\S+", rf"\g<1>{value:.9g}", text, flags=re.M)
        if count != 1:
            raise MeasureError(f"the deck has no .param {name}")
    return text


def run_deck(name, folder, expected, values=None, decks=ROOT / "benches"):
    """Runs NAME.sp of decks in folder and returns what it prints as 'name = value'; expected must be among them."""
    if missing := [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(key)]:
        raise MeasureError(f"{', '.join(missing)} not set; run through signoff")
    substitutions = {"$SIGNOFF_HEADER": os.environ["SIGNOFF_HEADER"], "$SIGNOFF_NETLIST": os.environ["SIGNOFF_NETLIST"],
                     "$ROOT": str(ROOT)}
    text = expand(Path(decks) / f"{name}.sp", substitutions)
    if values:
        text = set_params(text, values)
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(text)
    (folder / ".spiceinit").write_text("\n".join(STARTUP) + "\n")
    log = folder / f"{name}.log"
    with log.open("w") as stream:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                                env={**os.environ, "OMP_NUM_THREADS": "1"}).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise MeasureError(f"ngspice stopped with status {status} on {name}.sp (see {log})")
    if error := LOG_ERRORS.search(text):
        raise MeasureError(f"{log}: {error.group(0).strip()}")
    printed = {}
    for line in text.splitlines():
        if match := VALUE.match(line):
            try:
                printed[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    if missing := [key for key in expected if key not in printed or not math.isfinite(printed[key])]:
        raise MeasureError(f"{name}.sp printed no {', '.join(missing)} (see {log})")
    return printed
