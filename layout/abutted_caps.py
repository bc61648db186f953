"""Capacitances of the middle column among three abutted ones, from Magic's flat extraction."""
import collections
import re
import sys

SHARED = re.compile(r"^(wwl|wwlb|rwl)\d+$|^(pre|sae|vref|vdd|vss|VSUBS)$")


def canonical(net):
    """Nets that run across the abutment keep their bare name; the others keep their column."""
    column, _, name = net.rpartition("/")
    return name if SHARED.match(name) else net


def femtofarads(text):
    scale = {"a": 1e-3, "f": 1.0, "p": 1e3, "n": 1e6}
    unit = text[-1].lower()
    if unit in scale:
        return float(text[:-1]) * scale[unit]
    return float(text) * 1e15


def main(path):
    pairs = collections.Counter()
    total = collections.Counter()
    devices = []
    for line in open(path):
        fields = line.split()
        if not fields:
            continue
        if fields[0].upper().startswith("C") and len(fields) >= 4:
            a, b = canonical(fields[1]), canonical(fields[2])
            value = femtofarads(fields[3])
            if a == b:
                continue
            pairs[frozenset((a, b))] += value
            total[a] += value
            total[b] += value
        elif fields[0].upper().startswith("X"):
            devices.append([canonical(n) for n in fields[1:5]])

    rbl, wbl = "column_1/rbl", "column_1/wbl"
    node = next(d[1] for d in devices if d[0] == rbl and d[2] == "rwl5")

    print(f"RBL total            {total[rbl]:8.3f} fF")
    print(f"WBL total            {total[wbl]:8.3f} fF")
    print(f"RBL to WBL           {pairs[frozenset((rbl, wbl))]:8.3f} fF")
    print(f"storage node total   {total[node]:8.3f} fF  ({node}, row 5)")

    def couplings(net, keep):
        rows = []
        for pair, value in pairs.items():
            if net in pair:
                other = next(iter(pair - {net}))
                if keep(other):
                    rows.append((value, other))
        return sorted(rows, reverse=True)

    def neighbour(other):
        return other.startswith("column_0/") or other.startswith("column_2/")

    print("\nRBL to the neighbouring columns' own nets")
    for value, other in couplings(rbl, neighbour):
        print(f"  {other:28s} {value:8.4f} fF")
    print(f"  {'sum':28s} {sum(v for v, _ in couplings(rbl, neighbour)):8.4f} fF")

    print("\nRBL to nets shared by all columns")
    for value, other in couplings(rbl, lambda o: "/" not in o):
        print(f"  {other:28s} {value:8.4f} fF")

    print("\nstorage node to every neighbour")
    for value, other in couplings(node, lambda o: True):
        print(f"  {other:28s} {value:8.4f} fF")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/abutted/abutted.spice")
