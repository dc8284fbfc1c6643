#!/usr/bin/env python3
"""Writes the results table of README.md and the datasheet's tables from one signoff run's values.csv.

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
DATASHEET = ROOT / "doc" / "datasheet.rst"
BEGIN = "<!-- results table: written by doc/results.py from a signoff run; do not edit by hand -->"
END = "<!-- end of results table -->"
SHEET_BEGIN = ".. characteristics table: written by doc/results.py from a signoff run; do not edit by hand"
SHEET_END = ".. end of characteristics table"
SPREAD_BEGIN = ".. mismatch table: written by doc/results.py from a signoff run; do not edit by hand"
SPREAD_END = ".. end of mismatch table"
TYPICAL = "tt_1v80_27C"
# the condition a datasheet row holds under, where its bench sets one that the row's words leave out
CONDITIONS = {
    "idd_powerdown": "clock running at 1.4 MHz with 1 ns edges",
}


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


# figures that come from the model or the logic rather than from a transistor netlist
NOT_TRANSISTORS = {
    "model": "model, its parameters from {blocks}",
    "convert.model_diff_lsb": "model against transistors, {blocks}",
    "logic": "RTL and model in Icarus",
    "flow": "routed logic, stock flow",
}


def netlist_text(spec, netlist, drawn):
    bench = spec["figure"].split(".")[0]
    if netlist == "layout":
        return "extracted"
    blocks = f"{', '.join(drawn[bench])} extracted, other blocks schematic" if bench in drawn else netlist
    label = NOT_TRANSISTORS.get(spec["figure"], NOT_TRANSISTORS.get(bench))
    return label.format(blocks=blocks) if label else blocks


def worst(values, spec):
    """(status, where, value, unit, netlist) of the figure nearest its limit, or None without a figure."""
    found = values.get(spec["name"], [])
    if not found:
        return None
    where, value, unit, netlist = min(found, key=lambda item: margin(item[1], spec))
    if margin(value, spec) >= 0:
        status = "met"
    elif spec.get("stretch"):
        status = "unmet, stretch"
    else:
        status = "unmet: " + pending_rows().get(spec["name"], "not listed")
    return status, where, value, unit, netlist


def corner_of(where):
    """The corner of a figure's place: "ss_1v62_m40C sample 14" and "tt_1v80_27C, 3sigma of 30 samples" alike."""
    return where.split(",")[0].split(" ")[0]


def typical(values, spec):
    """The figure at the typical corner, the mean of its samples for a mismatch row; None where it has none."""
    found = [value for where, value, _, _ in values.get(spec["name"], []) if corner_of(where) == TYPICAL]
    return sum(found) / len(found) if found else None


def all_rows():
    """The locked rows, then the project's own rows of its configuration."""
    own = tomllib.loads(CONFIG.read_text()).get("spec", [])
    return tomllib.loads(LIMITS.read_text())["spec"] + [{**spec, "own": True} for spec in own]


def table(values, run, stage_values=None):
    pending = pending_rows()
    drawn = drawn_benches()
    lines = [BEGIN, "", f"Run: {run}.", "",
             "| Row | Limit | Worst figure | Corner | Netlist | Status |", "|---|---|---|---|---|---|"]
    for spec in all_rows():
        name = spec["name"] + (" (own row)" if spec.get("own") else "")
        found = worst(values, spec)
        if found is None:
            lines.append(f"| {name} | {limit_text(spec)} | none | | | not measured: {pending.get(name, 'no figure in this run')} |")
            continue
        status, where, value, unit, netlist = found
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


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


def sheet(values, run):
    """The datasheet's characteristics table: limit, typical and worst figure of every row."""
    drawn = drawn_benches()
    rows = []
    for spec in all_rows():
        found = worst(values, spec)
        about = spec.get("about", spec["name"])
        if spec["name"] in CONDITIONS:
            about = f"{about}, {CONDITIONS[spec['name']]}"
        if found is None:
            rows.append([about, limit_text(spec), "", "none", "", "", "not measured, see signoff/pending"])
            continue
        status, where, value, unit, netlist = found
        middle = typical(values, spec)
        middle = "" if middle is None else f"{middle:.6g}"
        rows.append([about, limit_text(spec), middle, f"{value:.6g} {unit}".strip(), where,
                     netlist_text(spec, netlist, drawn), status.split(":")[0]])
    header = ["Row", "Limit", "Typical", "Worst", "Where", "Netlist", "Status"]
    return "\n".join([SHEET_BEGIN, "", f"Run: {run}.", "", *list_table(header, rows), "", SHEET_END])


def spread(values, run):
    """Spread of every mismatch row at each corner: least, mean, greatest and standard deviation."""
    rows = []
    for spec in all_rows():
        if not spec.get("samples"):
            continue
        corners = {}
        for where, value, _, _ in values.get(spec["name"], []):
            corners.setdefault(corner_of(where), []).append(value)
        for corner, found in corners.items():
            unit = f" {spec['unit']}" if spec.get("unit") else ""
            if spec.get("statistic"):
                label = "bounds of mean +- 3 sigma" if spec["statistic"] == "3sigma" else spec["statistic"]
                rows.append([spec["name"], corner, f"{label}, {spec['samples']} samples",
                             f"{min(found):.6g}{unit}", f"{sum(found) / len(found):.6g}{unit}", f"{max(found):.6g}{unit}", ""])
                continue
            mean = sum(found) / len(found)
            deviation = math.sqrt(sum((value - mean) ** 2 for value in found) / max(len(found) - 1, 1))
            rows.append([spec["name"], corner, str(len(found)), f"{min(found):.6g}{unit}", f"{mean:.6g}{unit}",
                         f"{max(found):.6g}{unit}", f"{deviation:.3g}{unit}"])
    header = ["Row", "Corner", "Values", "Least", "Mean", "Greatest", "Standard deviation"]
    return "\n".join([SPREAD_BEGIN, "", f"Run: {run}.", "", *list_table(header, rows), "", SPREAD_END])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="the run that made the figures, as the README names it")
    parser.add_argument("--values", default=str(ROOT / "build" / "signoff" / "kowhai_radix" / "spec" / "values.csv"))
    parser.add_argument("--stage-values", default=str(ROOT / "build" / "signoff" / "mdac" / "spec" / "values.csv"))
    args = parser.parse_args(argv)
    stage = read_values(args.stage_values)
    values = read_values(args.values)
    replace_block(README, BEGIN, END, table(values, args.run, stage))
    replace_block(DATASHEET, SHEET_BEGIN, SHEET_END, sheet(values, args.run))
    replace_block(DATASHEET, SPREAD_BEGIN, SPREAD_END, spread(values, args.run))


if __name__ == "__main__":
    main(sys.argv[1:])
