"""Replaces the generated block between two marker lines of a document."""

import sys


def replace_block(path, begin, end, block):
    """Write block, which holds both markers, in place of the old one; a document without them once each fails."""
    text = path.read_text()
    if text.count(begin) != 1 or text.count(end) != 1:
        sys.exit(f"{path.name} must hold the markers {begin!r} and {end!r} once each")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    path.write_text(head + block + tail)
