#!/usr/bin/env python3
"""Writes the CPU-time table of doc/verification.rst from the ngspice logs of a signoff run.

    python3 doc/cputime.py --run "signoff run of a clean clone, 2026-12-23" [--spec build/signoff/kowhai_radix/spec]

Every log of a run folder counts: a deck's run.log, and each deck that a command bench runs.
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


def log_seconds(path):
    """The largest time that ngspice reports in one log; a log that reports none fails."""
    found = [float(match[1]) for line in path.read_text(errors="replace").splitlines() if (match := SECONDS.match(line))]
    if not found:
        raise ValueError(f"{path} reports no analysis time")
    return max(found)


def collect(spec):
    """CPU seconds and run count for each bench and corner, samples added to their corner."""
    table = defaultdict(lambda: [0.0, 0])
    folders = sorted(path for path in spec.glob("*/*") if path.is_dir())
    if not folders:
        raise ValueError(f"{spec} holds no run folders")
    for folder in folders:
        logs = [path for path in folder.glob("*.log") if path.name not in ("command.log",)]
        if not logs:
            raise ValueError(f"{folder} holds no ngspice log")
        bench, where = folder.parent.name, folder.name
        match = SAMPLE.match(where)
        corner = match[1] if match else where
        entry = table[(bench, corner)]
        entry[0] += sum(log_seconds(path) for path in logs)
        entry[1] += 1
    return table


def rst_table(table, run):
    rows = [(bench, corner, seconds / 60, count) for (bench, corner), (seconds, count) in sorted(table.items())]
    total = sum(row[2] for row in rows)
    lines = [BEGIN, "", f"Run: {run}. Total {total:.1f} CPU-minutes.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Corner", "     - Runs", "     - CPU-minutes"]
    for bench, corner, minutes, count in rows:
        lines += [f"   * - {bench}", f"     - {corner}", f"     - {count}", f"     - {minutes:.1f}"]
    return "\n".join(lines + ["", END])


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True)
    parser.add_argument("--spec", default=str(ROOT / "build" / "signoff" / "kowhai_radix" / "spec"))
    args = parser.parse_args(argv)
    replace_block(DOC, BEGIN, END, rst_table(collect(Path(args.spec)), args.run))


if __name__ == "__main__":
    main(sys.argv[1:])
