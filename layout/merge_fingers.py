"""Merge the fingers of each drawn transistor in an extracted netlist into one instance.

    python3 layout/merge_fingers.py EXTRACTED MERGED

EXTRACTED is the flat netlist that `signoff extract` writes from Magic's extraction
(capacitance only). Magic writes every finger of a wide transistor as a device of its own,
so the read-wordline driver's 36.8 um pull-down is sixteen devices, and ngspice spends most
of a bench's time evaluating devices. Fingers are merged where they share gate, bulk and
the pair of source and drain nets, and have the same model, width and length. The merged
instance keeps one finger's width and length, so the model takes the same size bin, and
carries:

- m = N, which ngspice applies to every current and charge of the kit's device;
- mult = N, which the kit divides into its mismatch spread (AGAUSS over sqrt(l*w*mult)),
  so the merged device's threshold spread is that of the N fingers' mean;
- the fingers' total drain and source junction area and perimeter on each of the two
  nets, divided by N, so the junctions are those drawn.

Without mismatch this is the same circuit. With mismatch, N independent fingers become one
draw with the spread of their mean, which holds for the sum of on-currents and not for a
sum of subthreshold leaks. So the monitor, whose leaking copies set its decay, is not merged
where the column benches draw mismatch; inside the core it is, because the whole-macro
benches draw none. Wires, capacitors and every other line are copied as they are. The
output is a generated file: its first line says so.
"""

import re
import sys
from collections import defaultdict

MERGED_MODELS = re.compile(r"sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?")
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?", text.lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALES.get(match.group(2) or "", 1.0)


def joined(text):
    """The netlist's lines with SPICE continuation lines joined to the line before."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def transistor(line):
    """(name, drain, gate, source, bulk, model, values) of a kit MOSFET line, else None."""
    words = line.split()
    if not words or words[0][0] not in "Xx":
        return None
    nodes = [word for word in words[1:] if "=" not in word]
    values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
    if len(nodes) != 5 or not MERGED_MODELS.fullmatch(nodes[4]) or {"m", "mult", "nf"} & {key.lower() for key in values}:
        return None
    return (words[0], *nodes, values)


def merge_body(lines):
    """The lines of one subcircuit body with its parallel fingers merged, devices first, and the
    numbers of transistors before and after."""
    groups, others = defaultdict(list), []
    for line in lines:
        device = transistor(line)
        if device is None:
            others.append(line)
            continue
        name, drain, gate, source, bulk, model, values = device
        key = (model, gate, bulk, tuple(sorted((drain, source))), values["w"], values["l"])
        groups[key].append(device)
    merged = []
    for (model, gate, bulk, (one, other), width, length), fingers in groups.items():
        if len(fingers) == 1:
            name, drain, gate, source, bulk, model, values = fingers[0]
            merged.append(" ".join([name, drain, gate, source, bulk, model] + [f"{k}={v}" for k, v in values.items()]))
            continue
        area, perimeter = {one: 0.0, other: 0.0}, {one: 0.0, other: 0.0}
        for _, drain, _, source, _, _, values in fingers:
            area[drain] += number(values.get("ad", "0"))
            perimeter[drain] += number(values.get("pd", "0"))
            area[source] += number(values.get("as", "0"))
            perimeter[source] += number(values.get("ps", "0"))
        count = len(fingers)
        merged.append(f"{fingers[0][0]} {one} {gate} {other} {bulk} {model} ad={area[one] / count:.6g} "
                      f"pd={perimeter[one] / count:.6g} as={area[other] / count:.6g} ps={perimeter[other] / count:.6g} "
                      f"w={width} l={length} m={count} mult={count}")
    return merged + others, sum(map(len, groups.values())), len(merged)


def merge(text):
    """The whole netlist with each subcircuit's fingers merged, and (devices before, after)."""
    output, body, inside, before, after = [], [], False, 0, 0
    for line in joined(text):
        word = line.split()[0].lower() if line.split() else ""
        if word == ".subckt":
            output.append(line)
            body, inside = [], True
        elif word == ".ends" and inside:
            devices, count_before, count_after = merge_body(body)
            before, after = before + count_before, after + count_after
            output += devices + [line]
            inside = False
        elif inside:
            body.append(line)
        else:
            output.append(line)
    if inside:
        raise ValueError("a .subckt has no .ends")
    return "\n".join(output) + "\n", before, after


def main(argv):
    if len(argv) != 3:
        print(__doc__.splitlines()[2].strip(), file=sys.stderr)
        return 2
    source, target = argv[1], argv[2]
    with open(source) as stream:
        text = stream.read()
    first = text.splitlines()[0] if text else ""
    if not re.match(r"\* \S+, extracted by ", first):
        print(f"{source} is not a netlist that signoff extract wrote (first line {first!r})", file=sys.stderr)
        return 1
    merged, before, after = merge(text)
    header = (f"* Generated by layout/merge_fingers.py from {source} ({before} transistors, {after} after merging "
              "parallel fingers); do not edit\n")
    with open(target, "w") as stream:
        stream.write(header + merged)
    print(f"{target}: {before} transistors merged into {after}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
