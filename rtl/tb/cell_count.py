#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# cell_count.py   Cell and flip-flop count from a Yosys stat report
# -----------------------------------------------------------------------------
import re
import sys


def count(text):
    """Return (cells, flip_flops) of the last module summary in a stat report."""
    cells = None
    flops = 0
    for line in text.splitlines():
        match = re.match(r"^\s*(\d+)\s+(?:[-0-9.E+]+\s+)?cells\s*$", line)
        if match:
            cells = int(match.group(1))
            flops = 0
            continue
        match = re.match(r"^\s*(\d+)\s+(?:[-0-9.E+]+\s+)?(\S+)\s*$", line)
        if match and cells is not None and re.match(r"^(DFF|ASYNC_DFF|SDF|DHL|DLL)", match.group(2)):
            flops += int(match.group(1))
    if cells is None or cells == 0:
        raise ValueError("no cell count in the report")
    if flops == 0:
        raise ValueError("no flip-flops in the report")
    return cells, flops


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: cell_count.py STAT_FILE")
    try:
        with open(sys.argv[1]) as report:
            cells, flops = count(report.read())
    except (OSError, ValueError) as error:
        sys.exit(f"cell_count.py: {error}")
    print(f"cells = {cells}")
    print(f"flip_flops = {flops}")


if __name__ == "__main__":
    main()
