"""Runs the project's own decks inside a command bench, with signoff's header and cells in front of them."""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kowhai.bench import FIGURE_LINE, inline_deck  # noqa: E402

VVP = ROOT / "build" / "rtl" / "cosim.vvp"
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# signoff supplies these, schematic or extracted
CELL_FILES = {(ROOT / "spice" / f"{cell}.spice").resolve() for cell in ("mdac", "comparator", "bias", "clkgen")}


def folder():
    """The run folder, with the co-simulated logic linked in because ngspice lowers the case of sim_args paths."""
    path = Path(os.environ["SIGNOFF_DIR"])
    link = path / "cosim.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(VVP)
    return path


def simulate(name, deck, where, params=""):
    """Run one deck; the log's text, or exit non-zero on any ngspice failure."""
    body = inline_deck(ROOT / "benches" / deck, ROOT, skip=CELL_FILES)[1:]
    end = body.index(".end") if ".end" in body else len(body)
    text = "\n".join([f"{name} at {os.environ['SIGNOFF_CORNER']}",
                      f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      # kit cells that only the decks use, such as drivers and the logic's bridge buffers
                      f".include {KIT_CELLS}", *body[:end], params, ".end"])
    text = text.replace(f'"{VVP}"', '"./cosim.vvp"')
    path = where / f"{name}.sp"
    path.write_text(text + "\n")
    done = subprocess.run(["ngspice", "-b", path.name], cwd=where, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (where / f"{name}.log").write_text(log)
    # a printed figure such as error1_mv is no ngspice error
    failed = [line for line in log.splitlines()
              if (line.lower().startswith(("error", "fatal")) and not FIGURE_LINE.match(line)) or "aborted" in line]
    if done.returncode or failed:
        sys.exit(f"ngspice failed on {name} (exit {done.returncode}): {failed[:3]}; see {path.with_suffix('.log')}")
    return log


def simulate_all(runs, where):
    """Runs given as (name, deck, params), side by side, one core each; their logs in the same order."""
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        futures = [pool.submit(simulate, name, deck, where, params) for name, deck, params in runs]
        return [future.result() for future in futures]
