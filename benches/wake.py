#!/usr/bin/env python3
"""Post script of the wake bench: the first word against the last, both reconstructed with nominal radix words."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kowhai import to_codes  # noqa: E402
from kowhai.bench import read_words  # noqa: E402

NOMINAL = 1.95


def main():
    words, times = read_words((Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text())
    if words.size != 2:
        sys.exit(f"wake: {words.size} words, the bench makes 2")
    codes = to_codes(words, NOMINAL, NOMINAL)
    for word, time, code in zip(words, times, codes):
        print(f"word {word:03x} at {time * 1e6:.3f} us, code {code}")
    print(f"error_lsb = {abs(int(codes[0]) - int(codes[-1]))}")


if __name__ == "__main__":
    main()
