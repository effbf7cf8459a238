"""The trim decoder's unit map for the static benches, from an Icarus run of trim_decoder."""

import argparse
import re
import sys
from pathlib import Path

UNITS = 31
CODES = 32


class MapError(Exception):
    pass


def read_selections(text):
    """Unit selections by code from lines 'code C units B', where B lists unit 30 first."""
    selections = {}
    for line in text.splitlines():
        match = re.fullmatch(r"code (\d+) units ([01xzXZ]+)", line.strip())
        if not match:
            continue
        code, bits = int(match.group(1)), match.group(2)
        if len(bits) != UNITS:
            raise MapError(f"code {code}: {len(bits)} unit bits, not {UNITS}")
        if not set(bits) <= {"0", "1"}:
            raise MapError(f"code {code}: unknown unit bits {bits}")
        if code in selections:
            raise MapError(f"code {code} listed twice")
        selections[code] = {UNITS - 1 - index for index, bit in enumerate(bits) if bit == "1"}
    missing = sorted(set(range(CODES)) - set(selections))
    if missing:
        raise MapError(f"no selection for codes {missing}")
    if len(selections) != CODES:
        raise MapError(f"{len(selections)} codes, not {CODES}")
    return selections


def ranks(selections):
    """Unit k's rank R: the unit is on exactly when code > R."""
    for code in range(CODES):
        if len(selections[code]) != code:
            raise MapError(f"code {code} selects {len(selections[code])} units")
    for code in range(1, CODES):
        added = selections[code] - selections[code - 1]
        if not selections[code - 1] <= selections[code] or len(added) != 1:
            raise MapError(f"the step from code {code - 1} to {code} does not add exactly one unit")
    result = {}
    for code in range(1, CODES):
        (unit,) = selections[code] - selections[code - 1]
        result[unit] = code - 1
    return result


def spice(rank_of_unit):
    lines = ["* trim unit ranks from trim_decoder: unit k is on when code > trim_rank_k"]
    lines += [f".param trim_rank_{unit}={rank_of_unit[unit]}" for unit in range(UNITS)]
    lines += [f".csparam trim_rank_{unit}={{trim_rank_{unit}}}" for unit in range(UNITS)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log", help="output of the trim_map_bench run")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        rank_of_unit = ranks(read_selections(Path(args.log).read_text()))
    except (MapError, OSError) as error:
        print(f"trim_map: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(spice(rank_of_unit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
