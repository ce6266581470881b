#!/usr/bin/env python3
"""Cell resistances of a test pattern, as deck parameters or as the expected 256-bit word."""

import argparse
import sys
from pathlib import Path

ROWS = COLUMNS = 16
TRIP_OHM = 50e3


def read(path):
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        words = line.split()
        if len(words) != COLUMNS:
            raise ValueError(f"{path}:{number}: {len(words)} cells, not {COLUMNS}")
        rows.append([ohms(word, path, number) for word in words])
    if len(rows) != ROWS:
        raise ValueError(f"{path}: {len(rows)} rows, not {ROWS}")
    return rows


def ohms(word, path, number):
    scale = {"k": 1e3, "M": 1e6, "G": 1e9}.get(word[-1], 1)
    try:
        value = float(word[:-1] if scale != 1 else word) * scale
    except ValueError:
        raise ValueError(f"{path}:{number}: {word!r} is not a resistance") from None
    if not value > 0:
        raise ValueError(f"{path}:{number}: {word!r} is not a positive resistance")
    return value


def word(rows):
    """Bit 16r+c is 1 where cell (r, c) is programmed, below the trip resistance."""
    value = 0
    for row, cells in enumerate(rows):
        for column, resistance in enumerate(cells):
            if resistance < TRIP_OHM:
                value |= 1 << (COLUMNS * row + column)
    return value


def params(rows):
    return "\n".join(".param " + " ".join(f"r_{row}_{column}={resistance:g}" for column, resistance in enumerate(cells))
                     for row, cells in enumerate(rows))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("form", choices=["hex", "params"])
    parser.add_argument("pattern")
    args = parser.parse_args(argv)
    rows = read(args.pattern)
    print(f"{word(rows):064x}" if args.form == "hex" else params(rows))


if __name__ == "__main__":
    sys.exit(main())
