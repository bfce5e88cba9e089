"""Command line of the sizing tool."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from . import budget, netlists, spec as specfile

# Cells whose templates exist; the others of architecture 1.2 are not drawn yet.
BUILT_CELLS = ["sa_ci_cell"]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="sizer")
    sub = ap.add_subparsers(dest="cmd", required=True)
    n = sub.add_parser("netlists", help="write netlist/*.spice and layout/params.tcl from the sizes file")
    n.add_argument("--root", default=".", help="project root (default: .)")
    b = sub.add_parser("budget", help="print the first cut and the budget sheet from the spec file")
    b.add_argument("--spec", default="spec/column_adc.toml", help="spec file (default: spec/column_adc.toml)")
    args = ap.parse_args(argv)
    if args.cmd == "budget":
        try:
            spec = specfile.load(Path(args.spec))
            print("\n".join(budget.sheet(spec, spec.root)))
        except (specfile.SpecError, budget.BudgetError, netlists.NetlistError, ValueError) as e:
            print(f"sizer budget: {e}", file=sys.stderr)
            return 1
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
