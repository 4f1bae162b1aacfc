"""Tank wiring capacitance"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from measure import spice  # noqa: E402

TANK = ("coil_g", "coil_d")


def femtofarads(text):
    try:
        return spice.value(text, exponent=-15, unit_letters=True)
    except ValueError:
        raise ValueError(f"unreadable capacitance {text!r}") from None


def cell_lines(path, cell):
    with open(path) as handle:
        text = handle.read().replace("\n+", " ")
    lines, inside, found = [], False, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside = found = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            lines.append(words)
    if not found:
        raise ValueError(f"{path} holds no subcircuit {cell}")
    return lines


def wiring(path, cell="osc_core"):
    """Capacitance of plain capacitors on each net of the cell, in fF."""
    totals = {}
    for words in cell_lines(path, cell):
        if words[0][0] not in "cC" or len(words) < 4:
            continue
        value = femtofarads(words[3])
        for net in set(words[1:3]):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def main():
    parser = argparse.ArgumentParser(description="wiring capacitance on the tank nodes")
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", default="osc_core")
    args = parser.parse_args()
    if not args.netlist:
        sys.exit("wiring: no netlist given and SIGNOFF_NETLIST is not set")
    print(f"wiring: reading {args.netlist}")
    try:
        totals = wiring(args.netlist, args.cell)
    except (OSError, ValueError) as error:
        sys.exit(f"wiring: {error}")
    missing = [net for net in TANK if net not in totals]
    if missing:
        sys.exit(f"wiring: no capacitor on {', '.join(missing)} in {args.cell}")
    for net in TANK:
        print(f"{net}_ff = {totals[net]:.2f}")
    print(f"tank_ff = {max(totals[net] for net in TANK):.2f}")


if __name__ == "__main__":
    main()
