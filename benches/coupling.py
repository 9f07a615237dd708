#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# coupling.py    unbalanced wiring capacitance of osota's pairs
# ------------------------------------------------------------------------------
"""Read the coupling capacitors of osota's extracted netlist and print how
much more one side of each differential node sees of an aggressor than the
other side does.

input_clock_ff is the worst over the summing nodes and the nulling inputs
of the summed |C(P, clock) - C(N, clock)| over the phase nets, which swing
rail to rail at every handover; hold_clock_ff is the same over the hold
nodes. signal_ff is the same sum for the summing nodes against each
differential net, side against its own side (|C(INP, XP) - C(INN, XN)|) and
crossed.
"""

import argparse
import os
import re
import sys

INPUTS = [("INP", "INN"), ("AIP", "AIN"), ("BIP", "BIN")]
HOLDS = [("HMP", "HMN"), ("AHP", "AHN"), ("BHP", "BHN")]
SIGNALS = [("OUTP", "OUTN"), ("HMP", "HMN"), ("AOP", "AON"), ("BOP", "BON"), ("AHP", "AHN"), ("BHP", "BHN"),
           ("AIP", "AIN"), ("BIP", "BIN"), ("PRP", "PRN")]
CLOCKS = ["PH1", "PH2", "AZA", "AZAB", "AZB", "AZBB", "CRA", "CRAB", "CRB", "CRBB", "PCA", "PCAB", "PCB", "PCBB"]
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18, "u": 1e-6}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not match:
        raise ValueError("unreadable capacitance %r" % text)
    suffix = match.group(2).lower()[:1]
    if suffix not in SCALE:
        raise ValueError("unknown unit in %r" % text)
    return float(match.group(1)) * SCALE[suffix]


def couplings(path, cell):
    """Coupling capacitance in fF between every two nets of the cell."""
    table, inside, found = {}, False, False
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words:
                continue
            head = words[0].lower()
            if head == ".subckt":
                inside = words[1] == cell
                found = found or inside
            elif head == ".ends":
                inside = False
            elif inside and head.startswith("c"):
                if len(words) < 4:
                    raise ValueError("short capacitor line: %s" % line.strip())
                first, second = words[1].upper(), words[2].upper()
                farads = value(words[3])
                for a, b in ((first, second), (second, first)):
                    table.setdefault(a, {})
                    table[a][b] = table[a].get(b, 0.0) + farads * 1e15
    if not found:
        raise ValueError("no subcircuit %s in %s" % (cell, path))
    return table


def between(table, a, b):
    return table.get(a, {}).get(b, 0.0)


def clock_imbalance(table, pairs):
    worst, name = 0.0, ""
    for p, n in pairs:
        if p not in table or n not in table:
            raise ValueError("net %s or %s has no capacitance" % (p, n))
        total = sum(abs(between(table, p, clock) - between(table, n, clock)) for clock in CLOCKS)
        if total > worst or not name:
            worst, name = total, p + "/" + n
    return worst, name


def signal_imbalance(table):
    total = 0.0
    for xp, xn in SIGNALS:
        total += abs(between(table, "INP", xp) - between(table, "INN", xn))
        total += abs(between(table, "INP", xn) - between(table, "INN", xp))
    return total


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", nargs="?", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--cell", default="osota")
    args = parser.parse_args()
    if not args.netlist:
        sys.exit("coupling: no netlist given and SIGNOFF_NETLIST is not set")

    table = couplings(args.netlist, args.cell)
    inputs, input_pair = clock_imbalance(table, INPUTS)
    holds, hold_pair = clock_imbalance(table, HOLDS)
    print("coupling: worst pairs %s and %s" % (input_pair, hold_pair))
    print("input_clock_ff = %.3f" % inputs)
    print("hold_clock_ff = %.3f" % holds)
    print("signal_ff = %.3f" % signal_imbalance(table))


if __name__ == "__main__":
    main()
