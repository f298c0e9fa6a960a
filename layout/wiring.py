# Wiring capacitance of the core and of the macro between its blocks

import argparse
import re
import sys

NETLIST = "build/signoff/core/netlists/core.spice"
CORE_NETS = ["fout", "va", "vb", "g1out", "g2out", "g3out"]
SCHEMATIC = "cells/channel.spice"

# Loads under this are left out of the bench view; a larger negative one means the views disagree
SMALLEST_LOAD = 0.05e-15
LARGEST_DEFICIT = -1e-15

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


class WiringError(Exception):
    pass


def parse_value(text):
    match = NUMBER.match(text.lower())
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def read_lines(path):
    """SPICE lines with continuations joined, as (line number, text)."""
    lines = []
    with open(path) as handle:
        for number, raw in enumerate(handle, 1):
            text = raw.strip()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
            else:
                lines.append((number, text))
    return lines


def net_totals(path):
    """Ports, every net named and the capacitance summed onto each net of one extracted subcircuit."""
    try:
        lines = read_lines(path)
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error.strerror}")
    ports, present, totals, elements = None, set(), {}, []
    for number, text in lines:
        fields = text.split()
        head = fields[0].lower()
        if head == ".subckt":
            if ports is not None:
                raise WiringError(f"{path}:{number}: a second subcircuit")
            ports = [field.lower() for field in fields[2:] if "=" not in field]
            present.update(ports)
            continue
        if head.startswith("."):
            continue
        present.update(field.lower() for field in fields[1:] if "=" not in field)
        if not head.startswith("c"):
            continue
        if len(fields) < 4:
            raise WiringError(f"{path}:{number}: cannot parse C element: {text}")
        try:
            value = parse_value(fields[3])
        except ValueError:
            raise WiringError(f"{path}:{number}: cannot parse capacitance {fields[3]!r}: {text}")
        elements.append((fields[1].lower(), fields[2].lower(), value))
        for net in {fields[1].lower(), fields[2].lower()}:
            totals[net] = totals.get(net, 0.0) + value
    if ports is None:
        raise WiringError(f"{path}: no subcircuit")
    return ports, present, totals, elements


def read_schematic(path):
    """The channel's ports and its block instances as (name, nets, cell)."""
    try:
        lines = read_lines(path)
    except OSError as error:
        raise WiringError(f"cannot read {path}: {error.strerror}")
    ports, instances = None, []
    for number, text in lines:
        fields = text.split()
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
        elif fields[0].lower().startswith("x"):
            instances.append((fields[0], [net.lower() for net in fields[1:-1]], fields[-1].lower()))
        elif not fields[0].lower().startswith(".ends"):
            raise WiringError(f"{path}:{number}: only block instances belong in the channel: {text}")
    if ports is None or not instances:
        raise WiringError(f"{path}: no channel subcircuit with instances")
    return ports, instances


def core_report(path):
    _, present, totals, _ = net_totals(path)
    missing = [net for net in CORE_NETS if net not in present]
    if missing:
        raise WiringError(f"{path}: net {', '.join(missing)} not found")
    for net in CORE_NETS:
        print(f"wiring: {net} {totals.get(net, 0.0) * 1e15:.1f} fF")


def macro_loads(macro, leaves, schematic):
    """Capacitance that the macro adds to each net between its blocks, the blocks' own wiring taken off."""
    _, instances = read_schematic(schematic)
    _, present, totals, _ = net_totals(macro)
    own = {}
    for name, nets, cell in instances:
        if cell not in leaves:
            raise WiringError(f"no extracted netlist given for {cell}")
        ports, _, _, elements = net_totals(leaves[cell])
        if len(ports) != len(nets):
            raise WiringError(f"{name}: {len(nets)} nets against {len(ports)} ports of {leaves[cell]}")
        joined = dict(zip(ports, nets))
        for net in nets:
            own.setdefault(net, 0.0)

        # Two ports that the channel joins (an OTA output and its net) lose their coupling in the macro
        for first, second, value in elements:
            ends = {joined.get(first, f"{name}/{first}"), joined.get(second, f"{name}/{second}")}
            for net in ends:
                if net in joined.values() and len(ends) == 2:
                    own[net] += value
    loads = {}
    for net in sorted(own):
        if net not in present:
            raise WiringError(f"{macro}: net {net} not found")
        if net in ("vdd", "vss"):
            continue
        load = totals.get(net, 0.0) - own[net]
        print(f"wiring: {net} macro {totals.get(net, 0.0) * 1e15:.1f} fF, blocks {own[net] * 1e15:.1f} fF, "
              f"between blocks {load * 1e15:.1f} fF")
        if load < LARGEST_DEFICIT:
            raise WiringError(f"{net}: the blocks hold {-load * 1e15:.1f} fF more than the macro")
        loads[net] = load
    return loads


def bench_view(schematic, loads):
    """The channel with the macro's wiring between the blocks as capacitors to vss."""
    ports, instances = read_schematic(schematic)
    lines = ["* Channel as the benches simulate it",
             f"* Generated by layout/wiring.py from {schematic} and the macro's extraction (make wiring).",
             "* Each capacitor is the wiring that the drawn macro adds to a net between its blocks,",
             "* with the blocks' own extracted wiring taken off, lumped to vss.",
             f".subckt channel {' '.join(ports)}"]
    with open(schematic) as handle:
        lines += [line.rstrip() for line in handle if line.strip().lower().startswith("x")]
    for net, load in loads.items():
        if load >= SMALLEST_LOAD:
            lines.append(f"CW_{net} {net} vss {load * 1e15:.1f}f")
    lines += [".ends channel", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="wiring capacitance of the core, or of the macro between blocks")
    parser.add_argument("netlist", nargs="?", default=NETLIST, help="an extracted core, or the macro with --leaf")
    parser.add_argument("--leaf", action="append", default=[], metavar="CELL=NETLIST",
                        help="a block's own extraction, once for each block of the macro")
    parser.add_argument("--schematic", default=SCHEMATIC)
    parser.add_argument("--out", help="write the bench view of the channel here")
    arguments = parser.parse_args()

    print(f"wiring: reading {arguments.netlist}")
    try:
        if not arguments.leaf:
            core_report(arguments.netlist)
            return
        leaves = {}
        for item in arguments.leaf:
            cell, _, path = item.partition("=")
            if not path:
                raise WiringError(f"--leaf takes CELL=NETLIST, not {item!r}")
            leaves[cell.lower()] = path
        loads = macro_loads(arguments.netlist, leaves, arguments.schematic)
        if arguments.out:
            with open(arguments.out, "w") as handle:
                handle.write(bench_view(arguments.schematic, loads))
            print(f"wiring: wrote {arguments.out}")
    except WiringError as error:
        sys.exit(f"wiring: {error}")


if __name__ == "__main__":
    main()
