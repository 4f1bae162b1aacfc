#!/usr/bin/env python3
"""Gate-level Verilog to a SPICE subcircuit on the kit's standard cells."""

import argparse
import re
import sys
from pathlib import Path

INSTANCE = re.compile(r"^\s*(\w+)\s+(\\?\S+)\s*\((.*?)\)\s*;", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
PORTS = re.compile(r"^\s*(input|output|inout)\s+(?:wire\s+)?(\[[^\]]*\]\s*)?([\w\s,]+);", re.M)
CONSTANTS = {"1'h0": "vss", "1'b0": "vss", "1'h1": "vdd", "1'b1": "vdd"}
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}


class NetlistError(Exception):
    pass


def cell_pins(text):
    # Pin order of every subcircuit in the kit's SPICE library
    pins = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise NetlistError("the cell library holds no .subckt line")
    return pins


def net_name(text):
    # A Verilog net or bit as a SPICE node
    text = text.strip()
    if text in CONSTANTS:
        return CONSTANTS[text]
    bit = re.fullmatch(r"\\?([\w$.]+)\s*\[(\d+)\]", text)
    if bit:
        return f"{bit.group(1)}_{bit.group(2)}"
    if re.fullmatch(r"\\?[\w$.]+", text):
        return text.lstrip("\\").replace("$", "_")
    raise NetlistError(f"cannot read the net '{text}'")


def module_body(text):
    # The single module of a flattened netlist
    modules = re.findall(r"^\s*module\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)^\s*endmodule", text, re.S | re.M)
    if len(modules) != 1:
        raise NetlistError(f"expected one flattened module, found {len(modules)}")
    return modules[0]


def ports_in_order(header, body):
    # Port names in the module header's order, with buses as bits
    widths = {}
    for _, bus, names in PORTS.findall(body):
        span = re.fullmatch(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*", bus) if bus else None
        for name in names.replace(" ", "").split(","):
            if bus and not span:
                raise NetlistError(f"cannot read the bus of port {name}")
            widths[name] = span
    out = []
    for name in (word.strip() for word in header.split(",")):
        if name not in widths:
            raise NetlistError(f"port {name} has no direction")
        span = widths[name]
        if span:
            high, low = int(span.group(1)), int(span.group(2))
            out += [f"{name}_{bit}" for bit in range(high, low - 1, -1)]
        else:
            out.append(name)
    return out


OUTPUTS = {"Y", "X", "Q", "Q_N", "GCLK", "L_HI", "L_LO"}


def instances(body, pins):
    # Each cell instance with its nets by pin
    out = []
    for cell, instance, connections in INSTANCE.findall(body):
        if cell in ("input", "output", "inout", "wire", "reg", "module"):
            continue
        if cell not in pins:
            raise NetlistError(f"cell {cell} of instance {instance} is not in the library")
        joined = {pin: net_name(net) for pin, net in CONNECTION.findall(connections)}
        joined.update(SUPPLIES)
        missing = [pin for pin in pins[cell] if pin not in joined]
        if missing:
            raise NetlistError(f"instance {instance} leaves pins {', '.join(missing)} of {cell} open")
        unknown = [pin for pin in joined if pin not in pins[cell]]
        if unknown:
            raise NetlistError(f"instance {instance} names pins {', '.join(unknown)} that {cell} lacks")
        label = re.sub(r"\W", "_", instance.lstrip("\\"))
        out.append((cell, label, joined))
    if not out:
        raise NetlistError("the module holds no cell")
    return out


def spice_line(cell, label, joined, pins):
    return f"x{label} {' '.join(joined[pin] for pin in pins[cell])} {cell}"


def convert(verilog, library_text):
    pins = cell_pins(library_text)
    name, header, body = module_body(verilog)
    ports = ports_in_order(header, body)

    # Refuse what a cell netlist should not hold
    if re.search(r"^\s*(assign|always|initial)\b", body, re.M):
        raise NetlistError("the netlist holds assign or behavioural statements; map them to cells first")

    lines = [f".subckt {name} {' '.join(ports)} vdd vss"]
    found = instances(body, pins)
    lines += [spice_line(cell, label, joined, pins) for cell, label, joined in found]
    count = len(found)
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n", count


def clock_cells(verilog, library_text, clock="clk"):
    # Every cell clocked from clk up to a clock gate, and the drivers of its inputs, toggle in
    # transistors, so the clock carries their load and the supply their current once the gate is shut.
    pins = cell_pins(library_text)
    name, header, body = module_body(verilog)
    ports = ports_in_order(header, body)
    if clock not in ports:
        raise NetlistError(f"module {name} has no port {clock}")
    if re.search(r"^\s*(assign|always|initial)\b", body, re.M):
        raise NetlistError("the netlist holds assign or behavioural statements; map them to cells first")
    found = instances(body, pins)
    outputs = re.findall(r"^\s*output\s+(?:wire\s+)?(?:\[[^\]]*\]\s*)?([\w\s,]+);", body, re.M)
    driven = {word.strip() for group in outputs for word in group.split(",")}

    def outs(entry):
        return {net for pin, net in entry[2].items() if pin in OUTPUTS}

    def ins(entry):
        return {net for pin, net in entry[2].items() if pin not in OUTPUTS} - {"vdd", "vss"}

    # Follow the clock to every clock pin that toggles once ready is set, so up to a clock gate
    clock_pins = {joined.get("CLK") for _, _, joined in found}
    kept, clock_nets = [], {clock}
    while True:
        behind = [entry for entry in found if entry not in kept and (
            entry[2].get("CLK") in clock_nets or ins(entry) & clock_nets and outs(entry) & clock_pins)]
        if not behind:
            break
        kept += behind
        clock_nets |= {net for _, _, joined in behind for pin, net in joined.items() if pin in OUTPUTS and pin != "GCLK"}
    if not kept:
        raise NetlistError(f"no cell of {name} has a pin on {clock}")

    # Add the gates that make the clocked cells' other inputs from the ports, ready among them
    while True:
        available = set(ports) | {net for entry in kept for net in outs(entry)}
        needed = set().union(*(ins(entry) for entry in kept)) - available
        makers = [entry for entry in found if entry not in kept and outs(entry) & needed
                  and ins(entry) <= available]
        if not makers:
            break
        kept += makers
    if needed:
        raise NetlistError(f"the clocked cells of {name} need {', '.join(sorted(needed))}, which no port makes")
    clash = set().union(*(outs(entry) for entry in kept)) & driven
    if clash:
        raise NetlistError(f"the clocked cells of {name} drive its outputs {', '.join(sorted(clash))}")
    lines = [spice_line(cell, label, joined, pins) for cell, label, joined in kept]
    return name, ports, [port for port in ports if port in driven], lines


def cosimulation(verilog, library_text, image, clock="clk"):
    # The cells on the clock in transistors, beside the whole module in d_cosim
    # The module's function, ready among it, comes from its RTL.
    name, ports, driven, cells = clock_cells(verilog, library_text, clock)
    inputs = [port for port in ports if port not in driven]
    lines = [f".subckt {name} {' '.join(ports)} vdd vss", *cells,
             f"abridge [{' '.join(inputs)}] [{' '.join(f'{port}_d' for port in inputs)}] {name}_adc",
             f"adigital [{' '.join(f'{port}_d' for port in inputs)}] [{' '.join(f'{port}_d' for port in driven)}] {name}_rtl",
             f"aoutput [{' '.join(f'{port}_d' for port in driven)}] [{' '.join(driven)}] {name}_dac",
             f".model {name}_adc adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p",
             f'.model {name}_rtl d_cosim simulation="ivlng" sim_args=["{image}"] delay=1p',
             f".model {name}_dac dac_bridge out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p",
             f".ends {name}"]
    return "\n".join(lines) + "\n", len(cells)


def clock_load(verilog, library_text, clock="clk"):
    # The cells on the clock in transistors, with no function behind them
    # Each output is held high through 1 Mohm, as once ready is set, so the clock gate is shut as in
    # the steady state that the benches measure, and a bench that reads ready finds it already high.
    name, ports, driven, cells = clock_cells(verilog, library_text, clock)
    lines = [f".subckt {name} {' '.join(ports)} vdd vss", *cells,
             *(f"rhold_{port} {port} vdd 1meg" for port in driven), f".ends {name}"]
    return "\n".join(lines) + "\n", len(cells)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog", type=Path)
    parser.add_argument("--cells", type=Path, required=True, help="the kit's standard-cell SPICE library")
    parser.add_argument("--out", type=Path, required=True)
    view = parser.add_mutually_exclusive_group()
    view.add_argument("--cosim", type=Path, help="compiled RTL for d_cosim, beside the clock-pin cells")
    view.add_argument("--load", action="store_true", help="the clock-pin cells alone, as the clock's load")
    args = parser.parse_args(argv)
    try:
        if args.cosim:
            if not args.cosim.is_file():
                raise NetlistError(f"{args.cosim} is missing")
            text, count = cosimulation(args.verilog.read_text(), args.cells.read_text(), args.cosim.resolve())
        elif args.load:
            text, count = clock_load(args.verilog.read_text(), args.cells.read_text())
        else:
            text, count = convert(args.verilog.read_text(), args.cells.read_text())
    except (OSError, NetlistError) as error:
        sys.exit(f"spice_netlist: {error}")
    module = text.split()[1]
    form = ("clock-pin cells in transistors, RTL in d_cosim" if args.cosim else
            "clock-pin cells in transistors as the clock's load, no function" if args.load else "on standard cells")
    args.out.write_text(f"* {module}, {form}, generated by rtl/spice_netlist.py\n" + text)
    print(f"spice_netlist: {count} cells into {args.out}")


if __name__ == "__main__":
    main()
