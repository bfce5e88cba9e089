"""Command line of the sizing tool."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import netlists

# Cells whose templates exist; the others of architecture 1.2 are not drawn yet.
BUILT_CELLS = ["sa_ci_cell"]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="sizer")
    sub = ap.add_subparsers(dest="cmd", required=True)
    n = sub.add_parser("netlists", help="write netlist/*.spice and layout/params.tcl from the sizes file")
    n.add_argument("--root", default=".", help="project root (default: .)")
    args = ap.parse_args(argv)
    if args.cmd == "netlists":
        try:
            for path in netlists.build(Path(args.root), BUILT_CELLS):
                print(f"wrote {path}")
        except netlists.NetlistError as e:
            print(f"sizer netlists: {e}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
