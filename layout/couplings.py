#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# couplings.py  Wiring capacitance of each differential net and its mirror
# ------------------------------------------------------------------------------
import argparse
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    text = text.lower()
    if text[-1] in SCALE:
        return float(text[:-1]) * SCALE[text[-1]]
    return float(text)


def read(path):
    """Cell name, ports and capacitance by unordered net pair (F)."""
    cell, ports, couplings = None, [], {}
    for line in Path(path).read_text(encoding="utf-8").splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            cell, ports = fields[1], fields[2:]
        elif fields[0][0] in "Cc" and len(fields) >= 4 and cell is not None:
            key = frozenset(fields[1:3])
            couplings[key] = couplings.get(key, 0.0) + value(fields[3])
    if cell is None:
        raise ValueError("no .subckt line")
    if not couplings:
        raise ValueError("no capacitor")
    return cell, ports, couplings


def mirrors(ports):
    """Each port of a differential pair mapped to its other side."""
    table = {}
    for port in ports:
        if port.endswith("p") and port[:-1] + "n" in ports:
            table[port], table[port[:-1] + "n"] = port[:-1] + "n", port
    return table


def rows(ports, couplings):
    """(nets, value, mirror nets, mirror value), the p side of the first pair on the left."""
    table = mirrors(ports)
    seen, out = set(), []
    for key in couplings:
        if key in seen or not key & table.keys():
            continue
        mirror = frozenset(table.get(net, net) for net in key)
        seen |= {key, mirror}
        if mirror == key:
            continue
        first = sorted(key, key=lambda net: (net not in table, net[:-1] if net in table else net))
        if first[0].endswith("n"):
            first = [table.get(net, net) for net in first]
        second = [table.get(net, net) for net in first]
        ours = couplings.get(frozenset(first), 0.0)
        theirs = couplings.get(frozenset(second), 0.0)
        if max(ours, theirs) >= 0.01e-15:
            out.append((first, ours, second, theirs))
    return sorted(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Coupling of each differential net and its mirror")
    parser.add_argument("netlists", nargs="+")
    args = parser.parse_args(argv)
    for path in args.netlists:
        try:
            cell, ports, couplings = read(path)
        except (OSError, ValueError) as error:
            sys.exit(f"couplings: {path}: {error}")
        print(f"{cell} ({path}), fF")
        print(f"  {'nets':<14}{'C':>8}   {'mirror':<14}{'C':>8}{'difference':>12}")
        for first, ours, second, theirs in rows(ports, couplings):
            print(f"  {' '.join(first):<14}{ours * 1e15:8.2f}   {' '.join(second):<14}"
                  f"{theirs * 1e15:8.2f}{(ours - theirs) * 1e15:12.2f}")


if __name__ == "__main__":
    main()
