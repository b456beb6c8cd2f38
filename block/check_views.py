#!/usr/bin/env python3
"""Stops the block flow before it starts when a library cell lacks a view or an instance."""

import argparse
import re
import sys
from pathlib import Path


def read(path, what):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise SystemExit(f"check_views: cannot read the {what} {path} ({error.strerror})")


def problems(cells, verilog, lef_dir, gds_dir, lib):
    text = read(verilog, "block netlist")
    liberty = read(lib, "Liberty")
    found = []
    for cell in cells:
        lef = Path(lef_dir) / f"{cell}.lef"
        if not lef.is_file():
            found.append(f"{cell} has no LEF ({lef})")
        elif not re.search(rf"^MACRO\s+{cell}\s*$", lef.read_text(), re.MULTILINE):
            found.append(f"{lef} holds no MACRO {cell}")
        gds = Path(gds_dir) / f"{cell}.gds"
        if not gds.is_file():
            found.append(f"{cell} has no GDS ({gds})")
        if not re.search(rf"\bcell\s*\(\s*\"?{cell}\"?\s*\)", liberty):
            found.append(f"{cell} is missing from the Liberty {lib}")
        if not re.search(rf"^\s*{cell}\s+\\?[\w\[\]]+\s*\(", text, re.MULTILINE):
            found.append(f"library cell {cell} is missing from the block {verilog}")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--verilog", required=True)
    parser.add_argument("--lef-dir", required=True)
    parser.add_argument("--gds-dir", required=True)
    parser.add_argument("--lib", required=True)
    parser.add_argument("cells", nargs="+")
    arguments = parser.parse_args(argv)
    found = problems(arguments.cells, arguments.verilog, arguments.lef_dir, arguments.gds_dir, arguments.lib)
    for line in found:
        print(f"check_views: {line}", file=sys.stderr)
    return 1 if found else 0


if __name__ == "__main__":
    sys.exit(main())
