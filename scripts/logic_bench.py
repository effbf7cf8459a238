"""Icarus runs of the channel logic: the self-checking bench around the channel model, the decoder test and the reset test."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A/libs.ref/sky130_fd_sc_hd/verilog"
FLOW_NETLIST = "build/flow/results/sky130hd/channel_logic/base/6_final.v"


class BenchError(Exception):
    pass


def summary(text, name):
    """The one count that a bench prints as its last word."""
    values = re.findall(rf"^{name} = (\S+)\s*$", text, flags=re.M)
    if not values:
        raise BenchError(f"no '{name} = N' line")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name}' lines")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def judge(returncode, text, name):
    """A bench ends with $finish when clean and with $fatal(1) after it has printed a count above zero."""
    count = summary(text, name)
    if (returncode, count > 0) not in ((0, False), (1, True)):
        raise BenchError(f"vvp exited with {returncode} after '{name} = {count}'")
    return count


def run(command, log):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=ROOT)
    return result.returncode, Path(log).read_text()


def simulate(work, top, sources, name, plusargs=()):
    image = work / f"{top}.vvp"
    compile_command = ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-s", top, "-o", str(image)]
    compile_command += [str(s) for s in sources]
    compile_command += [str(CELLS / "primitives.v"), str(CELLS / "sky130_fd_sc_hd.v")]
    returncode, text = run(compile_command, work / f"{top}.compile.log")
    if returncode != 0 or not image.exists():
        raise BenchError(f"{top} did not compile:\n{text[-2000:]}")
    returncode, text = run(["vvp", "-n", str(image), *plusargs], work / f"{top}.log")
    try:
        return judge(returncode, text, name)
    except BenchError as error:
        raise BenchError(f"{top}: {error}\n{text[-2000:]}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--model", default="model/channel_model.sv")
    parser.add_argument("--netlist", default=FLOW_NETLIST, help="gate-level netlist for a second reset test")
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/logic"))
    args = parser.parse_args(argv)

    work = Path(args.work)
    if not work.is_absolute():
        work = ROOT / work
    work.mkdir(parents=True, exist_ok=True)
    for source in (args.model, args.netlist):
        if not (ROOT / source).is_file():
            print(f"logic_bench: {source} is missing", file=sys.stderr)
            return 1

    # the RTL first, for the phase lengths that the bench and its reference import
    rtl = [ROOT / "rtl" / f"{name}.sv" for name in ("wake_seq", "trim_decoder", "channel_logic")]
    bench = [rtl[0], ROOT / "tests/logic/logic_bench.sv", ROOT / "tests/logic/wake_reference.sv", ROOT / args.model]
    gates = [ROOT / args.netlist]
    try:
        failures = simulate(work, "logic_bench", bench, "failures")
        decoder_rtl = simulate(work, "decoder_test", [ROOT / "tests/logic/decoder_test.sv", *rtl], "failures")
        unknown_rtl = simulate(work, "reset_test", [ROOT / "tests/logic/reset_test.sv", *rtl], "unknown_outputs")
        (work / "gates").mkdir(exist_ok=True)
        decoder_gates = simulate(work / "gates", "decoder_test", [ROOT / "tests/logic/decoder_test.sv", *gates], "failures")
        unknown_gates = simulate(work / "gates", "reset_test", [ROOT / "tests/logic/reset_test.sv", *gates], "unknown_outputs")
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    print(f"decoder test: {decoder_rtl} failures in the RTL, {decoder_gates} in {args.netlist}")
    print(f"reset test: {unknown_rtl} unknown outputs in the RTL, {unknown_gates} in {args.netlist}")
    print(f"failures = {failures + decoder_rtl + decoder_gates}")
    print(f"unknown_outputs = {unknown_rtl + unknown_gates}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
