#!/usr/bin/env python3
"""Writes the results table of README.md from a signoff run's values.csv and the locked limits.

    python3 doc/results.py --run "signoff run of a clean clone, 2026-12-23" [--values build/signoff/kowhai_radix/spec/values.csv]
        [--stage-values build/signoff/mdac/spec/values.csv]

signoff names a run schematic while any block in it is; the table names the drawn block instead.
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

from markers import replace_block

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kowhai_radix.limits.toml"
STAGE_LIMITS = ROOT / "signoff" / "mdac.limits.toml"
CONFIG = ROOT / "signoff" / "kowhai_radix.toml"
PENDING = ROOT / "signoff" / "pending"
README = ROOT / "README.md"
BEGIN = "<!-- results table: written by doc/results.py from a signoff run; do not edit by hand -->"
END = "<!-- end of results table -->"


def read_values(path):
    """Figures of each row as (where, value, unit, netlist); a row printed with no number fails."""
    rows = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path} lacks the columns {', '.join(sorted(missing))}")
        for record in reader:
            try:
                value = float(record["value"])
            except ValueError:
                raise ValueError(f"{path}: row {record['row']} has no number: {record['value']!r}") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}: row {record['row']} is not finite")
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    return rows


def margin(value, spec):
    """Distance inside the nearest bound; negative when the figure misses."""
    sides = []
    if "min" in spec:
        sides.append(value - spec["min"])
    if "max" in spec:
        sides.append(spec["max"] - value)
    if spec.get("statistic") == "3sigma" and "min" in spec and "max" in spec:
        sides = [spec["max"] - abs(value)]
    return min(sides)


def limit_text(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        text = f"{spec['min']:g} to {spec['max']:g}{unit}"
    elif "min" in spec:
        text = f"at least {spec['min']:g}{unit}"
    else:
        text = f"at most {spec['max']:g}{unit}"
    if spec.get("samples"):
        text += f", {spec['samples']} samples" + (f" ({spec['statistic']})" if spec.get("statistic") else ", every one")
    return text + (", stretch" if spec.get("stretch") else "")


def pending_rows():
    rows = {}
    for line in PENDING.read_text().splitlines():
        match = re.match(r"^kowhai_radix:spec:(\S+)\s+(.*)$", line)
        if match:
            rows[match[1]] = match[2]
    return rows


def drawn_benches():
    """Benches whose netlist holds a drawn block, with that block's name."""
    config = tomllib.loads(CONFIG.read_text())
    drawn = [cell["name"] for cell in config.get("cell", []) if cell.get("layout")]
    found = {}
    for bench in config.get("bench", []):
        if "deck" in bench:
            text = (ROOT / bench["deck"]).read_text()
            holds = [cell for cell in drawn if re.search(rf"\b{cell}\s*$", text, re.M) or "adc.spice" in text]
        else:
            cells = bench.get("cell", [])
            holds = [cell for cell in drawn if cell in ([cells] if isinstance(cells, str) else cells)]
        if holds:
            found[bench["name"]] = holds
    return found


def netlist_text(spec, netlist, drawn):
    bench = spec["figure"].split(".")[0]
    if netlist == "layout":
        return "extracted"
    if bench in drawn:
        return f"{', '.join(drawn[bench])} extracted, other blocks schematic"
    return netlist


def table(values, run, stage_values=None):
    limits = tomllib.loads(LIMITS.read_text())
    pending = pending_rows()
    drawn = drawn_benches()
    lines = [BEGIN, "", f"Run: {run}.", "",
             "| Row | Limit | Worst figure | Corner | Netlist | Status |", "|---|---|---|---|---|---|"]
    for spec in limits["spec"]:
        name = spec["name"]
        found = values.get(name, [])
        if not found:
            lines.append(f"| {name} | {limit_text(spec)} | none | | | not measured: {pending.get(name, 'no figure in this run')} |")
            continue
        where, value, unit, netlist = min(found, key=lambda item: margin(item[1], spec))
        met = margin(value, spec) >= 0
        status = "met" if met else ("unmet, stretch" if spec.get("stretch") else "unmet: " + pending.get(name, "not listed"))
        figure = f"{value:.6g} {unit}".strip()
        lines.append(f"| {name} | {limit_text(spec)} | {figure} | {where} | {netlist_text(spec, netlist, drawn)} | {status} |")
    if stage_values is not None:
        for spec in tomllib.loads(STAGE_LIMITS.read_text())["spec"]:
            found = stage_values.get(spec["name"], [])
            if not found:
                lines.append(f"| {spec['name']}, mdac alone | {limit_text(spec)} | none | | | not measured |")
                continue
            where, value, unit, netlist = min(found, key=lambda item: margin(item[1], spec))
            status = "met" if margin(value, spec) >= 0 else "unmet"
            lines.append(f"| {spec['name']}, mdac alone | {limit_text(spec)} | {value:.6g} {unit} | {where} | "
                         f"{netlist_text(spec, netlist, {})} | {status} |")
    lines += ["", END]
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run that made the figures, as the README names it")
    parser.add_argument("--values", default=str(ROOT / "build" / "signoff" / "kowhai_radix" / "spec" / "values.csv"))
    parser.add_argument("--stage-values", default=str(ROOT / "build" / "signoff" / "mdac" / "spec" / "values.csv"))
    args = parser.parse_args(argv)
    stage = read_values(args.stage_values)
    replace_block(README, BEGIN, END, table(read_values(args.values), args.run, stage))


if __name__ == "__main__":
    main(sys.argv[1:])
