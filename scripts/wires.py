#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

# BUDGET (fF)
# Buffer stages are held to a quarter of the gate load they drive, at 2.05 fF per um of gate width
# (an inverter's input charge over a full swing at tt). dq drives nothing and takes the target of its
# twin d1, and dl takes a quarter of the 1 pF data line.
BUDGET = [
    ("a", 5.0), ("b", 5.0), ("a~b", 1.0),
    ("xchain_h1", 0.5), ("xchain_d1", 1.1), ("xchain_u1", 0.8), ("xchain_d2", 0.8), ("xchain_sn", 0.9),
    ("xout_q", 1.9), ("xout_qb", 1.9), ("xout_an", 1.2), ("xout_bn", 1.2),
    ("xout_d1", 3.1), ("xout_dq", 3.1), ("xout_d2", 13.8), ("xout_d3", 61.5), ("dl", 250.0),
    ("sae", 6.7), ("eq", 4.3),
    ("xconv_saeb", 1.8), ("xconv_eqb", 2.0), ("xconv_tail", 1.0),
    ("cbl", 5.0), ("cblb", 4.0), ("sense", 2.0),
]

CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+([0-9.eE+-]+)([a-zA-Z]*)\s*(\S.*)?$", re.I)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def capacitances(lines):
    """Capacitance on each net in fF, and on each pair of nets under 'first~second'."""
    totals = {}
    for number, line in enumerate(lines, 1):
        if not line[:1].lower() == "c":
            continue
        found = CAPACITOR.match(line.strip())
        suffix = found and found.group(4).lower()[:1]
        if not found or suffix not in SCALE or (found.group(5) and "=" not in found.group(5)):
            raise NetlistError(f"line {number}: not a capacitor: {line.strip()!r}")
        try:
            value = float(found.group(3)) * SCALE[suffix] * 1e15
        except ValueError:
            raise NetlistError(f"line {number}: bad value {found.group(3)!r}") from None
        first, second = sorted(name.lower() for name in found.group(1, 2))
        for key in (first, second, f"{first}~{second}"):
            totals[key] = totals.get(key, 0.0) + value
    return totals


def table(totals):
    missing = [net for net, _ in BUDGET if net not in totals]
    if missing:
        raise NetlistError(f"no capacitance on {', '.join(missing)}")
    rows = ["| Net | Extracted (fF) | Target (fF) | |", "|---|---|---|---|"]
    for net, target in BUDGET:
        value = totals[net]
        rows.append(f"| {net.replace('~', ' to ')} | {value:.2f} | {target:g} | {'over' if value > target else 'within'} |")
    return rows


def main():
    parser = argparse.ArgumentParser(description="Extracted wire capacitance of the read path against its budget")
    parser.add_argument("netlist", type=Path)
    args = parser.parse_args()
    try:
        rows = table(capacitances(args.netlist.read_text().splitlines()))
    except (OSError, NetlistError) as error:
        print(f"ERROR {args.netlist}: {error}", file=sys.stderr)
        return 1
    print("\n".join(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
