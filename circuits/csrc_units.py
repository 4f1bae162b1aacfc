#!/usr/bin/env python3
"""Types out the output units of circuits/csrc.spice between its markers."""

import argparse
import sys
from pathlib import Path

BEGIN = "* begin output units, typed out by circuits/csrc_units.py"
END = "* end output units"
UNITS = 32
UNIT = "xunit{n} source{n} mirror vdd vdd sg13_lv_pmos w=6u l=0.2u"
CASCODE = "xcascode{n} coil_d vcasc source{n} vdd sg13_lv_pmos w=4u l=0.13u"


def rows():
    lines = []
    for n in range(1, UNITS + 1):
        lines += [UNIT.format(n=n), CASCODE.format(n=n)]
    return lines


def rewrite(text):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise ValueError("csrc.spice must hold each output-unit marker exactly once")
    head, rest = text.split(BEGIN + "\n")
    _, tail = rest.split(END + "\n")
    return head + BEGIN + "\n" + "\n".join(rows()) + "\n" + END + "\n" + tail


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=str(Path(__file__).with_name("csrc.spice")))
    parser.add_argument("--check", action="store_true", help="fail if the netlist differs from its rows")
    args = parser.parse_args()
    path = Path(args.netlist)
    try:
        old = path.read_text()
        new = rewrite(old)
    except (OSError, ValueError) as error:
        sys.exit(f"csrc_units: {error}")
    if args.check:
        if new != old:
            sys.exit(f"csrc_units: {path} differs from its typed-out units")
        print(f"csrc_units: {path} matches its {UNITS} units")
        return
    path.write_text(new)
    print(f"csrc_units: wrote {UNITS} units into {path}")


if __name__ == "__main__":
    main()
