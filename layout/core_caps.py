"""Wiring capacitance of the extracted core, by net class.

Reads the flat netlist that `signoff extract signoff/core.toml core` writes and prints, for
each class, the number of nets and the mean and largest capacitance of one net (every
capacitor on the net, to ground or to another net).
"""
import collections
import re
import sys

CLASSES = [
    ("bitcell storage nodes", re.compile(r"^xarray_xcolumn\d+_xcell\d+_sn$")),
    ("monitor nodes", re.compile(r"^xarray_xmonitor\d+_sn1[67]$")),
    ("write wordlines (WWL, WWLB)", re.compile(r"^wwlb?\d+$")),
    ("read wordlines (RWL)", re.compile(r"^rwl\d+$")),
    ("write bitlines (WBL)", re.compile(r"^xarray_wbl\d+$")),
    ("read bitlines (RBL)", re.compile(r"^xarray_rbl\d+$")),
    ("replica bitline", re.compile(r"^rbl_replica$")),
    ("pre and sae", re.compile(r"^(pre|sae)$")),
    ("vref", re.compile(r"^vref$")),
]


def farads(text):
    scale = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6}
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnu]?)", text.lower())
    if not match:
        raise SystemExit(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def net_capacitance(path):
    total = collections.Counter()
    inside = False
    for line in open(path):
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt" and fields[1] == "core":
            inside = True
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0][0] in "Cc" and len(fields) >= 4:
            value = farads(fields[3])
            for net in fields[1:3]:
                total[net] += value
    if not total:
        raise SystemExit(f"{path}: no capacitor in subcircuit core")
    return total


def main(path):
    total = net_capacitance(path)
    print(f"{'class':32} {'nets':>5} {'mean fF':>9} {'largest fF':>11}")
    for name, pattern in CLASSES:
        values = [total[net] * 1e15 for net in total if pattern.match(net)]
        if not values:
            raise SystemExit(f"no net of class {name!r} in {path}")
        print(f"{name:32} {len(values):5d} {sum(values) / len(values):9.2f} {max(values):11.2f}")
    print(f"{'all wiring (each capacitor once)':32} {'':5} {sum(total.values()) * 1e15 / 2:9.0f}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/extracted/core.spice")
