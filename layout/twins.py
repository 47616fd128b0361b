"""Compares the extracted capacitances of the comparator's a nets with their b twins
(python3 layout/twins.py build/extracted/comparator.spice)."""

import sys
from collections import defaultdict

TWIN = {"sa": "sb", "xa": "xb", "outp": "outn", "inp": "inn", "refn": "refp"}
TWIN.update({b: a for a, b in TWIN.items()})


def twin(net):
    return TWIN.get(net, net)


def couplings(path):
    pairs = defaultdict(float)
    with open(path) as netlist:
        for line in netlist:
            fields = line.split()
            if fields and fields[0].upper().startswith("C"):
                pairs[tuple(sorted(fields[1:3]))] += float(fields[3]) * 1e15
    return pairs


def main(path, least=0.02):
    pairs = couplings(path)
    totals = defaultdict(float)
    for (one, other), farads in pairs.items():
        totals[one] += farads
        totals[other] += farads

    # net totals
    print(f"{'net':6} {'a, fF':>8} {'b, fF':>8} {'a - b':>8}")
    for net in ("sa", "xa", "outp", "inp", "refn"):
        print(f"{net:6} {totals[net]:8.3f} {totals[twin(net)]:8.3f} {totals[net] - totals[twin(net)]:+8.3f}")

    # couplings that differ from their twin's
    print(f"\n{'coupling':16} {'fF':>7}   {'twin':16} {'fF':>7}")
    seen = set()
    for pair, farads in sorted(pairs.items()):
        mirror = tuple(sorted(twin(net) for net in pair))
        if pair in seen or mirror == pair:
            continue
        seen.update((pair, mirror))
        other = pairs.get(mirror, 0.0)
        if abs(farads - other) >= least:
            print(f"{'-'.join(pair):16} {farads:7.3f}   {'-'.join(mirror):16} {other:7.3f}")


if __name__ == "__main__":
    main(sys.argv[1])
