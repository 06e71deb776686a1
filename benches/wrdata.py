"""Tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames, read with every line checked."""

import math
from pathlib import Path


class BenchError(Exception):
    pass


def header_and_lines(path):
    """The header's fields and the other lines' fields; an empty file gives an empty header."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    return (lines[0], lines[1:]) if lines else ([], [])


def numbers(path, lines, width, axis):
    """Each line as `width` finite numbers, the first (`axis`) rising from line to line."""
    rows = []
    for number, fields in enumerate(lines, start=2):
        if len(fields) != width:
            raise BenchError(f"{path}, line {number}: {len(fields)} fields, not {width}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path}, line {number}: not a number in '{' '.join(fields)}'") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path}, line {number}: a value is not finite")
        if rows and values[0] <= rows[-1][0]:
            raise BenchError(f"{path}, line {number}: the {axis} does not rise")
        rows.append(values)
    return rows
