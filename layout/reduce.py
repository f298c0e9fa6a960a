# Parallel-device reduction of the extracted core

import collections
import os
import re
import sys

from wiring import parse_value, read_lines

SOURCE = "build/signoff/core/netlists/core.spice"
TARGET = "build/extracted/core_reduced.spice"


def parameters(fields):
    values = {}
    for field in fields:
        key, _, value = field.partition("=")
        values[key.lower()] = value
    return values


def main():
    source = sys.argv[1] if len(sys.argv) > 1 else SOURCE
    target = sys.argv[2] if len(sys.argv) > 2 else TARGET
    print(f"reduce: reading {source}")
    try:
        lines = read_lines(source)
    except OSError as error:
        sys.exit(f"reduce: cannot read {source}: {error.strerror}")

    # Group MOS fingers that share all four nets, model, W and L. Drain and source
    # are put in name order, so mirrored fingers land in one group.
    kept, groups, dropped, fingers = [], collections.OrderedDict(), 0, 0
    for number, text in lines:
        fields = text.split()
        if not fields[0].lower().startswith("x"):
            kept.append(text)
            continue
        nets = [field for field in fields[1:] if "=" not in field]
        model = nets.pop()
        values = parameters(field for field in fields[1:] if "=" in field)
        if "cap_mim" in model:
            if len(nets) != 2:
                sys.exit(f"reduce: {source}:{number}: a MIM unit needs two nets: {text}")

            # Drop dummy units, whose plates are both on one net
            if nets[0] == nets[1]:
                dropped += 1
            else:
                kept.append(text)
            continue
        if "fet" not in model or len(nets) != 4 or not {"w", "l", "ad", "as", "pd", "ps"} <= set(values):
            sys.exit(f"reduce: {source}:{number}: cannot read device: {text}")
        drain, gate, source_net, bulk = nets
        try:
            areas = [parse_value(values[key]) for key in ("ad", "as", "pd", "ps")]
        except ValueError:
            sys.exit(f"reduce: {source}:{number}: cannot read junction sizes: {text}")
        if source_net < drain:
            drain, source_net = source_net, drain
            areas = [areas[1], areas[0], areas[3], areas[2]]
        key = (drain, gate, source_net, bulk, model, values["w"], values["l"])
        groups.setdefault(key, []).append(areas)
        fingers += 1

    # Write one instance a group, with m copies and the mismatch of their whole area. An instance is
    # named after its drain, gate and source where those are plain names, so a bench can probe it.
    body, names = [], set()
    for index, (key, members) in enumerate(groups.items()):
        drain, gate, source_net, bulk, model, width, length = key
        count = len(members)
        ad, as_, pd, ps = (sum(member[k] for member in members) / count for k in range(4))
        name = f"XR_{drain}_{gate}_{source_net}"
        if not re.fullmatch(r"\w+", name) or name.lower() in names:
            name = f"XR{index}"
        names.add(name.lower())
        line = (f"{name} {drain} {gate} {source_net} {bulk} {model} w={width} l={length} "
                f"ad={ad:.6g} as={as_:.6g} pd={pd:.6g} ps={ps:.6g}")
        if count > 1:
            line += f" m={count} mult={count}"
        body.append(line)

    header = [line for line in kept if line.lower().startswith(".subckt")]
    if len(header) != 1 or kept[-1].lower() != f".ends {header[0].split()[1].lower()}":
        sys.exit(f"reduce: {source} does not hold exactly one subcircuit")
    rest = [line for line in kept if not line.lower().startswith((".subckt", ".ends"))]
    os.makedirs(os.path.dirname(target) or ".", exist_ok=True)
    with open(target, "w") as handle:
        handle.write(f"* {header[0].split()[1]}, extracted by Magic; parallel fingers merged by layout/reduce.py\n")
        handle.write("\n".join([header[0]] + body + rest + [kept[-1]]) + "\n")
    print(f"reduce: {fingers} MOS fingers into {len(groups)} instances, {dropped} dummy MIM units dropped")
    print(f"reduce: wrote {target}")


if __name__ == "__main__":
    main()
