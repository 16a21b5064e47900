"""Template test structures: python -m detrak.structures [--out build/structures]."""

import argparse
import json
import sys
from pathlib import Path

from . import cells, checks, layout, netlist, rules as rule_table
from .solve import SolveError, solve
from .solve.geometry import Template

NAMES = ("detrak__tgcol", "detrak__gates2", "detrak__stack3", "detrak__break", "detrak__cross", "detrak__feedback")
SCHEMATICS = Path("tests/cases/structures")
TAP = "detrak__tap_1"


def shifted(drawn, dx, into):
    for layer, items in drawn.shapes.items():
        for rect, net in items:
            into.add(layer, rect.moved(dx, 0), net)
    for layer, text, x, y in drawn.labels:
        into.labels.append((layer, text, x + dx, y))


def build(name, rules, template, schematics=SCHEMATICS):
    """The structure between two taps, so that its wells are tied inside."""
    schematic = netlist.read(Path(schematics) / f"{name}.spice", None, rules, bodies=("VGND", "VPWR"))
    signals = tuple(p for p in schematic.ports if p not in ("VGND", "VPWR"))
    report = solve(schematic, template, {pin: 1 for pin in signals})
    cell = cells.Cell(name, "logic", signals, {}, ("VGND", "VPWR"))
    body = layout.solved(report, template, cell)
    checks.psdm_clearance(body, rules)
    tap = layout.tap(template, cells.get(TAP))
    whole = layout.Layout(name, tap.width * 2 + body.width, template.height)
    for part, dx in ((tap, 0), (body, tap.width), (tap, tap.width + body.width)):
        moved = layout.Layout(part.name, part.width, part.height)
        moved.shapes = {k: [(r, n) for r, n in v if k not in ("met1_pin", "met1_label")]
                        for k, v in part.shapes.items()}
        moved.labels = [item for item in part.labels if item[0] != "met1_label"]
        shifted(moved, dx, whole)
    for net, rect in template.rails(whole.width).items():
        whole.add("met1_pin", rect, net)
        whole.labels.append(("met1_label", net, whole.width // 2, (rect.y0 + rect.y1) // 2))
    return report, whole


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m detrak.structures")
    parser.add_argument("names", nargs="*", default=list(NAMES))
    parser.add_argument("--out", default="build/structures")
    args = parser.parse_args(argv)
    rules = rule_table.load()
    template = Template(rules)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.names:
        try:
            report, whole = build(name, rules, template)
        except (SolveError, netlist.NetlistError, checks.LayoutCheckError, ValueError) as err:
            print(f"error: {err}", file=sys.stderr)
            return 1
        (out / f"{name}.json").write_text(json.dumps(report, indent=1, sort_keys=True) + "\n")
        layout.write_gds(whole, rules, out / f"{name}.gds")
        print(f"{name}: {report['placement']['columns']} columns, {report['routing_solve']['status']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
