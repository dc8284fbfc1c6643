#!/usr/bin/env python3
"""Wiring capacitance of each bank's plate nets in the extracted stage, bank a against bank b.

Reads build/extracted/mdac.spice (from `signoff extract signoff/mdac.toml mdac`) and writes the table between
the bank caps markers of doc/layout.rst.
"""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

from markers import replace_block  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "mdac.spice"
DOC = ROOT / "doc" / "layout.rst"
PLATES = ["tp", "tn", "sp", "sn", "fp", "fn"]
UNITS = {"a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([afpnum]?)[fF]?", text)
    if not match:
        raise ValueError(f"bank_caps: can't read the capacitance '{text}'")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def wiring(path):
    """Wiring capacitance in farads: to each net, and for each pair of nets."""
    total = defaultdict(float)
    pair = defaultdict(float)
    lines = path.read_text().replace("\n+", " ").splitlines()
    for line in lines:
        fields = line.split()
        if not fields or not fields[0].lower().startswith("c") or len(fields) < 4:
            continue
        first, second = fields[1], fields[2]
        farads = value(fields[3].split("=")[-1])
        total[first] += farads
        total[second] += farads
        pair[frozenset((first, second))] += farads
    return total, pair


def table(total, pair):
    rows = []
    for plate in PLATES:
        net_a, net_b = f"a{plate}", f"b{plate}"
        if net_a not in total or net_b not in total:
            sys.exit(f"bank_caps: {net_a} or {net_b} is not in {NETLIST}")
        rows.append((f"{plate}, to every net", total[net_a], total[net_b]))
    for top, bottoms in (("tp", ("sp", "fp")), ("tn", ("sn", "fn"))):
        for bottom in bottoms:
            coupling_a = pair[frozenset((f"a{top}", f"a{bottom}"))]
            coupling_b = pair[frozenset((f"b{top}", f"b{bottom}"))]
            rows.append((f"{top} to {bottom}", coupling_a, coupling_b))
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Net", "     - Bank a (fF)", "     - Bank b (fF)", "     - Difference (fF)"]
    for name, first, second in rows:
        lines += [f"   * - {name}", f"     - {first * 1e15:.3f}", f"     - {second * 1e15:.3f}",
                  f"     - {(first - second) * 1e15:+.3f}"]
    return "\n".join(lines)


def main():
    if not NETLIST.exists():
        sys.exit(f"bank_caps: {NETLIST} is missing; run `signoff extract signoff/mdac.toml mdac`")
    total, pair = wiring(NETLIST)
    text = table(total, pair)
    print(text)
    begin = ".. bank caps: written by doc/bank_caps.py from the extracted stage; do not edit by hand"
    end = ".. end of bank caps"
    replace_block(DOC, begin, end, f"{begin}\n\n{text}\n\n{end}")


if __name__ == "__main__":
    main()
