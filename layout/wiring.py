# Core wiring capacitance

import re
import sys

NETLIST = "build/signoff/core/netlists/core.spice"
NETS = ["fout", "va", "vb", "g1out", "g2out", "g3out"]

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$")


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


def main():
    path = sys.argv[1] if len(sys.argv) > 1 else NETLIST
    print(f"wiring: reading {path}")
    try:
        lines = read_lines(path)
    except OSError as error:
        sys.exit(f"wiring: cannot read {path}: {error.strerror}")

    # sum every C element onto both of its nets
    totals = {}
    present = set()
    for number, text in lines:
        fields = text.split()
        head = fields[0].lower()
        if head == ".subckt":
            present.update(field.lower() for field in fields[2:] if "=" not in field)
            continue
        if head.startswith("."):
            continue
        present.update(field.lower() for field in fields[1:] if "=" not in field)
        if not head.startswith("c"):
            continue
        if len(fields) < 4:
            sys.exit(f"wiring: {path}:{number}: cannot parse C element: {text}")
        try:
            value = parse_value(fields[3])
        except ValueError:
            sys.exit(f"wiring: {path}:{number}: cannot parse capacitance {fields[3]!r}: {text}")
        for net in {fields[1].lower(), fields[2].lower()}:
            totals[net] = totals.get(net, 0.0) + value

    # report the named nets
    missing = [net for net in NETS if net not in present]
    if missing:
        sys.exit(f"wiring: {path}: net {', '.join(missing)} not found")
    for net in NETS:
        print(f"wiring: {net} {totals.get(net, 0.0) * 1e15:.1f} fF")


if __name__ == "__main__":
    main()
