#!/usr/bin/env python3
"""Command bench: the logic's RTL against the kowhai package, directly, through the model, and after reset."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kowhai import model  # noqa: E402

CASES = ROOT / "tests" / "cases"
RTL = [ROOT / "rtl" / name for name in ("seq.sv", "correct.sv", "recon.sv", "isolate.sv", "logic.sv")]
LATENCY = 10


def run(command, where):
    done = subprocess.run(command, cwd=where, capture_output=True, text=True)
    text = done.stdout + done.stderr
    if done.returncode or "FATAL" in text.upper() or "ERROR" in text.upper():
        sys.exit(f"logic: {' '.join(map(str, command[:3]))} failed (exit {done.returncode}): {text.strip()[-1500:]}")
    return text


def compile_bench(top, where):
    program = where / f"{top}.vvp"
    program.unlink(missing_ok=True)
    run(["iverilog", "-g2012", "-s", top, "-o", str(program), str(ROOT / "benches" / f"{top}.sv"),
         str(ROOT / "benches" / "logic_wake.sv"), *map(str, RTL)], where)
    return program


def read_lines(path):
    return [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]


def read_params(fields):
    if fields[0] != "params":
        sys.exit(f"logic: expected a params line, got {fields}")
    params = {}
    for item in fields[1:]:
        name, value = item.split("=")
        params[name] = float(value)
    return params


def word_failures(where):
    """Codes, raw words and their latency from the direct testbench against the expected ones, in order."""
    program = compile_bench("logic_tb", where)
    log = where / "logic_tb.log"
    run(["vvp", "-n", str(program), f"+cases={CASES / 'logic_words.txt'}", f"+log={log}"], where)

    expected = [(int(fields[1], 16), int(fields[2])) for fields in read_lines(CASES / "logic_words.txt")
                if fields[0] == "word" and int(fields[2]) >= 0]
    lines = read_lines(log)
    if not lines or lines[-1] != ["end"]:
        sys.exit("logic: the testbench log does not end")
    seen = [(int(fields[1], 16), int(fields[2]), int(fields[3])) for fields in lines if fields[0] == "code"]
    other = [" ".join(fields) for fields in lines if fields[0] == "fail"]

    failures = len(other) + abs(len(seen) - len(expected))
    for (word, code), (raw, found, latency) in zip(expected, seen):
        failures += (raw != word) + (found != code) + (latency != LATENCY)
    print(f"direct: {len(expected)} codes expected, {len(seen)} seen, {failures} failures")
    for line in other[:5]:
        print(f"  {line}")
    return failures


def ramp_failures(program, where):
    lines = read_lines(CASES / "logic_ramp.txt")
    params = read_params(lines[0])
    if lines[1][0] != "ramp":
        sys.exit("logic: the ramp case has no ramp line")
    first, step, count = float(lines[1][1]), float(lines[1][2]), int(lines[1][3])
    runs = [(int(fields[0]), int(fields[1], 16), int(fields[2])) for fields in lines[2:]]
    words = np.repeat([raw for _, raw, _ in runs], [length for length, _, _ in runs])
    codes = np.repeat([code for _, _, code in runs], [length for length, _, _ in runs])
    if words.size != count:
        sys.exit(f"logic: the ramp case holds {words.size} words for {count} levels")

    levels = first + np.arange(count) * step
    result = model.run(program, levels, params, where, "ramp")
    failures = int(np.count_nonzero(result.words != words) + np.count_nonzero(result.codes != codes))
    print(f"ramp: {count} levels from {first} V in steps of {step * 1e6:.0f} uV, {failures} failures")
    return failures


def forced_failures(program, where):
    lines = read_lines(CASES / "logic_forced.txt")
    params = read_params(lines[0])
    levels = [float(fields[0]) for fields in lines[1:]]
    result = model.run(program, levels, params, where, "forced")
    failures = 0
    for fields, word, code in zip(lines[1:], result.words, result.codes):
        failures += (word != int(fields[1], 16)) + (code != int(fields[2]))
    print(f"forced decisions: {len(levels)} levels, {failures} failures")
    return failures


def unknown_outputs(where):
    program = compile_bench("logic_reset", where)
    text = run(["vvp", "-n", str(program)], where)
    found = [line.split("=")[1] for line in text.splitlines() if line.startswith("unknown_outputs =")]
    checks = [line.split("=")[1] for line in text.splitlines() if line.startswith("checks =")]
    if len(found) != 1 or len(checks) != 1 or int(checks[0]) < 100:
        sys.exit(f"logic: the reset test printed no count: {text.strip()[-500:]}")
    return int(found[0])


def main():
    where = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    where.mkdir(parents=True, exist_ok=True)
    try:
        program = model.build(where)
        failures = word_failures(where) + ramp_failures(program, where) + forced_failures(program, where)
    except (RuntimeError, ValueError) as error:
        sys.exit(f"logic: {error}")
    unknown = unknown_outputs(where)
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
