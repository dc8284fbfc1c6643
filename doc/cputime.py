#!/usr/bin/env python3
"""Writes the simulator-time table of doc/verification.rst from the ngspice logs of a signoff run.

    python3 doc/cputime.py --run "signoff run of a clean clone, 2026-12-23" [--spec build/signoff/kowhai_radix/spec]

Every ngspice log of a run folder counts: a deck's run.log, and each deck that a command bench runs. The time is
ngspice's own analysis time, which is wall time and so reads high while runs share the cores. Logs of other
tools (Icarus, the flow) are not counted; benches with no ngspice log, and ngspice logs that report no time,
are named with the table.
"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from markers import replace_block

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "verification.rst"
BEGIN = ".. cpu table: written by doc/cputime.py from a signoff run; do not edit by hand"
END = ".. end of cpu table"
SECONDS = re.compile(r"^Total (?:analysis|elapsed) time \(seconds\) = ([0-9.eE+-]+)")
SAMPLE = re.compile(r"^(.*)_sample_\d+$")
NGSPICE = re.compile(r"^Circuit: ", re.M)


def log_seconds(path):
    """The largest time that ngspice reports in one log, or None for a log that reports none."""
    found = [float(match[1]) for line in path.read_text(errors="replace").splitlines() if (match := SECONDS.match(line))]
    return max(found) if found else None


def is_ngspice(path):
    return bool(NGSPICE.search(path.read_text(errors="replace")))


def collect(spec):
    """Simulator seconds and run count for each bench and corner, samples added to their corner, and the benches
    whose folders hold no ngspice log."""
    table = defaultdict(lambda: [0.0, 0])
    others = set()
    untimed = set()
    folders = sorted(path for path in spec.glob("*/*") if path.is_dir())
    if not folders:
        raise ValueError(f"{spec} holds no run folders")
    for folder in folders:
        logs = [path for path in folder.glob("*.log") if path.name != "command.log" and is_ngspice(path)]
        bench, where = folder.parent.name, folder.name
        if not logs:
            others.add(bench)
            continue
        match = SAMPLE.match(where)
        corner = match[1] if match else where
        entry = table[(bench, corner)]
        for path in logs:
            seconds = log_seconds(path)
            if seconds is None:
                untimed.add(f"{bench}/{path.name}")
            else:
                entry[0] += seconds
        entry[1] += 1
    return table, sorted(others), sorted(untimed)


def rst_table(table, run, others=(), untimed=()):
    rows = [(bench, corner, seconds / 60, count) for (bench, corner), (seconds, count) in sorted(table.items())]
    total = sum(row[2] for row in rows)
    note = f" Benches without an ngspice run, not in the table: {', '.join(others)}." if others else ""
    if untimed:
        note += f" ngspice logs that report no analysis time, not counted: {', '.join(untimed)}."
    lines = [BEGIN, "", f"Run: {run}. Total {total:.1f} minutes of ngspice analysis time.{note}", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Corner", "     - Runs", "     - Analysis minutes"]
    for bench, corner, minutes, count in rows:
        lines += [f"   * - {bench}", f"     - {corner}", f"     - {count}", f"     - {minutes:.1f}"]
    return "\n".join(lines + ["", END])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True)
    parser.add_argument("--spec", default=str(ROOT / "build" / "signoff" / "kowhai_radix" / "spec"))
    args = parser.parse_args(argv)
    table, others, untimed = collect(Path(args.spec))
    replace_block(DOC, BEGIN, END, rst_table(table, args.run, others, untimed))


if __name__ == "__main__":
    main(sys.argv[1:])
