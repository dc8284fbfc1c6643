#!/usr/bin/env python3
"""Command bench: bank gains from the gain deck, then the whole converter on DC levels, against ideal codes."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kowhai.bench import code_errors, inline_deck, read_figures, read_words  # noqa: E402

# code centres, and exactly 0 V where a residue sits nanovolts from the threshold
LEVELS = [-0.76796875, -0.56484375, -0.33046875, -0.09609375, 0.0, 0.13828125, 0.45078125, 0.76328125]
VVP = ROOT / "build" / "rtl" / "cosim.vvp"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def simulate(name, deck, folder, params=""):
    """Run one deck with signoff's header and cells in front of it; the log's text, or exit on a failure."""
    body = inline_deck(ROOT / "benches" / deck, ROOT)[1:]
    end = body.index(".end") if ".end" in body else len(body)
    text = "\n".join([f"{name} at {os.environ['SIGNOFF_CORNER']}",
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      # kit cells that only the decks use, such as the logic's bridge buffers
                      f".include {CELLS}", *body[:end], params, ".end"])
    # ngspice lowers the case of sim_args paths, so the vvp is linked in beside the deck
    text = text.replace(f'"{VVP}"', '"./cosim.vvp"')
    path = folder / f"{name}.sp"
    path.write_text(text + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    failed = [line for line in log.splitlines() if line.lower().startswith(("error", "fatal")) or "aborted" in line]
    if done.returncode or failed:
        sys.exit(f"convert: ngspice failed on {name} (exit {done.returncode}): {failed[:3]}; see {path.with_suffix('.log')}")
    return log


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    link = folder / "cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)

    # the gain deck and four pairs of levels run side by side, one core each
    pairs = [LEVELS[index:index + 2] for index in range(0, len(LEVELS), 2)]
    with ThreadPoolExecutor(max_workers=len(pairs) + 1) as pool:
        gain = pool.submit(simulate, "gain", "gain.sp", folder)
        runs = [pool.submit(simulate, f"convert{index}", "convert.sp", folder,
                            f".param level_1={first} level_2={second}") for index, (first, second) in enumerate(pairs)]
        gains = read_figures(gain.result(), ["gain_a", "gain_b"])
        words = []
        for index, run in enumerate(runs):
            found, _ = read_words(run.result())
            if found.size != 2:
                sys.exit(f"convert: run {index} gave {found.size} words, not 2")
            words += list(found)

    codes, errors = code_errors(words, LEVELS, gains["gain_a"], gains["gain_b"])
    for level, word, code, error in zip(LEVELS, words, codes, errors):
        print(f"vin {level:+.8f} V: raw {word:03x}, code {code}, error {error:+d}")
    print(f"gain_a = {gains['gain_a']:.6f}")
    print(f"gain_b = {gains['gain_b']:.6f}")
    print(f"code_error_lsb = {abs(errors).max()}")


if __name__ == "__main__":
    main()
