"""Solve, draw and abstract cells: python -m detrak.build [--max-sites N] CELL ..."""

import argparse
import json
import os
import sys
import time
from pathlib import Path

from . import cells, checks, layout, lef, netlist, rules as rule_table
from .solve import SolveError, solve
from .solve.geometry import Template

GENERATOR = "python -m detrak.build"
INPUT_ACCESS = 2
OUTPUT_ACCESS = 2


def pin_needs(cell):
    needs = {pin: INPUT_ACCESS for pin in cell.inputs}
    needs.update({pin: OUTPUT_ACCESS for pin in cell.outputs})
    return needs


def build_cell(name, out, rules, template, schematics="cells", max_sites=None, **limits):
    started = time.monotonic()
    cell = cells.get(name)
    out = Path(out)
    if cell.kind in ("tap", "fill"):
        netlist.read(Path(schematics) / f"{name}.spice", cell.ports, rules)
        drawn = layout.tap(template, cell) if cell.kind == "tap" else layout.fill(template, cell)
        report = {"cell": name, "status": "template", "about": "no transistors; drawn from the row template"}
    else:
        schematic = netlist.read(Path(schematics) / f"{name}.spice", cell.ports, rules)
        netlist.check_cell_rules(schematic, cell)
        report = solve(schematic, template, pin_needs(cell), max_sites=max_sites, paired=cell.paired, **limits)
        drawn = layout.solved(report, template, cell)
        count, least = checks.psdm_clearance(drawn, rules)
        report["psdm_clearance"] = {"poly_contacts": count, "least_nm": least}
    for folder in ("solve", "gds", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    layout.write_gds(drawn, rules, out / "gds" / f"{name}.gds")
    (out / "lef" / f"{name}.lef").write_text(lef.macro(drawn, rules, GENERATOR, cell.ports, cell.kind))
    # the report goes last so that its wall time covers the whole build
    report["wall_seconds"] = round(time.monotonic() - started, 1)
    (out / "solve" / f"{name}.json").write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
    return report, drawn


def write_whole(path, text):
    """Cell jobs that make runs side by side all write the site LEF: each writes its own
    copy under a temporary name and renames it into place, so no reader sees half a file."""
    path = Path(path)
    part = path.with_name(f".{path.name}.{os.getpid()}")
    try:
        part.write_text(text)
        os.replace(part, path)
    finally:
        part.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build")
    parser.add_argument("--rules", default=None)
    parser.add_argument("--schematics", default="cells")
    parser.add_argument("--max-sites", type=int, default=None)
    args = parser.parse_args(argv)
    try:
        rules = rule_table.load(args.rules)
    except rule_table.RuleError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    template = Template(rules)
    out = Path(args.out)
    (out / "lef").mkdir(parents=True, exist_ok=True)
    write_whole(out / "lef" / f"{rules.site}.lef", lef.site(rules))
    for name in args.cells:
        try:
            report, drawn = build_cell(name, out, rules, template, args.schematics, args.max_sites)
        except (SolveError, netlist.NetlistError, checks.LayoutCheckError, KeyError, ValueError) as err:
            print(f"error: {err}", file=sys.stderr)
            return 1
        status = report.get("routing_solve", {}).get("status", report.get("status"))
        print(f"{name}: {drawn.width / rules_site(rules):.0f} sites, {status}")
    return 0


def rules_site(rules):
    return round(rules.site_width * 1000)


if __name__ == "__main__":
    sys.exit(main())
