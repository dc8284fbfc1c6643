#!/usr/bin/env python3
"""Writes doc/gain_corners.png, each bank's gain at every corner with its mismatch range, from a signoff run.

    python3 doc/gain_plot.py [--values build/signoff/kowhai_radix/spec/values.csv]
"""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from results import corner_of, read_values  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PNG = ROOT / "doc" / "gain_corners.png"
CORNERS = ["ss_1v62_m40C", "tt_1v80_27C", "ff_1v98_85C"]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--values", default=str(ROOT / "build" / "signoff" / "kowhai_radix" / "spec" / "values.csv"))
    values = read_values(parser.parse_args(argv).values)

    figure, axes = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for offset, bank, colour in ((-0.08, "a", "tab:blue"), (0.08, "b", "tab:orange")):
        nominal = {where: value for where, value, _, _ in values.get(f"gain_{bank}", [])}
        samples = {}
        for where, value, _, _ in values.get(f"gain_{bank}_mismatch", []):
            samples.setdefault(corner_of(where), []).append(value)
        missing = [corner for corner in CORNERS if corner not in nominal or corner not in samples]
        if missing:
            sys.exit(f"gain_plot: no gain_{bank} figure at {', '.join(missing)}")
        places = [index + offset for index in range(len(CORNERS))]
        axes.vlines(places, [min(samples[c]) for c in CORNERS], [max(samples[c]) for c in CORNERS], color=colour, lw=6,
                    alpha=0.35, label=f"bank {bank.upper()}, 16 mismatch samples")
        axes.plot(places, [nominal[c] for c in CORNERS], "o", color=colour, label=f"bank {bank.upper()}, nominal")

    axes.set_xticks(range(len(CORNERS)), CORNERS)
    axes.set_ylabel("residue gain")
    axes.set_title("Bank gains, mdac extracted", fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(PNG)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main(sys.argv[1:])
