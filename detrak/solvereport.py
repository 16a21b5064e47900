"""Solve stages and met1 use of built cells: python -m detrak.solvereport [--build build] CELL ..."""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from . import pinaccess, rules as rule_table
from .solve.geometry import Template


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Stage:
    name: str
    status: str
    deterministic_time: float
    wall_seconds: float
    hint: str = ""           # where the stage's hint came from and how far the result moved


@dataclass(frozen=True)
class CellReport:
    cell: str
    sites: int
    wall_seconds: float
    stages: tuple            # empty for a cell drawn from the row template
    wiring: str | None       # the routing stage whose wiring stands
    crossing: tuple | None   # nets whose met1 spans the gate channel; None when not routed
    met1_obstructions: int


# reading

def read_solve(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no solve report {path}")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as err:
        raise ReportError(f"{path}: cannot be read: {err}") from None
    if not isinstance(report, dict):
        raise ReportError(f"{path}: not a JSON object")
    return report


def value(data, key, kinds, path, where):
    """data[key] of one of the given types; bool never passes for a number."""
    found = data.get(key) if isinstance(data, dict) else None
    if found is None or isinstance(found, bool) or not isinstance(found, kinds):
        raise ReportError(f"{path}: {where}{key} is missing or of the wrong type")
    return found


def stage(entry, name, path, where):
    number = (int, float)
    return Stage(name, value(entry, "status", str, path, where),
                 value(entry, "deterministic_time", number, path, where),
                 value(entry, "wall_seconds", number, path, where), hint_text(entry, path, where))


def hint_text(entry, path, where):
    """The stage's hint and the constructive router's outcome, for reports that hold them."""
    parts = []
    if entry.get("paired"):
        columns = entry.get("hint_columns")
        if isinstance(columns, int) and not isinstance(columns, bool):
            parts.append(f"paired gates, hinted by the schematic order in {columns} columns")
        elif isinstance(columns, str):
            parts.append(f"paired gates, no hint ({columns.removeprefix('none: ')})")
        else:
            raise ReportError(f"{path}: {where}hint_columns is not a number of columns or a reason")
    if "router" in entry:
        router = value(entry, "router", dict, path, where)
        parts.append(f"router {value(router, 'result', str, path, where + 'router.')}, "
                     f"{value(router, 'rounds', int, path, where + 'router.')} rounds, "
                     f"{value(router, 'wall_seconds', (int, float), path, where + 'router.'):.1f} s")
    if "hint" in entry:
        source = entry["hint"]
        if source is None:
            parts.append("no hint")
        else:
            if not isinstance(source, str):
                raise ReportError(f"{path}: {where}hint is not a name or null")
            text = f"hinted by {source}"
            if "changed" in entry:
                text += (f", {value(entry, 'changed', int, path, where)} variables changed, wire cost "
                         f"{value(entry, 'hint_cost', int, path, where)} in the hint and "
                         f"{value(entry, 'result_cost', int, path, where)} in the result")
            parts.append(text)
    return "; ".join(parts)


def edges(routing, key, path):
    """{net: [(line, track), ...]} of one met1 edge list of the routing."""
    nets = value(routing, key, dict, path, "routing.")
    out = {}
    for net, items in nets.items():
        if not isinstance(items, list) or not all(
                isinstance(item, list) and len(item) == 2
                and all(isinstance(n, int) and not isinstance(n, bool) for n in item) for item in items):
            raise ReportError(f"{path}: routing.{key}.{net} is not a list of [line, track]")
        out[net] = [tuple(item) for item in items]
    return out


def read_macro(path, name):
    path = Path(path)
    try:
        macros = pinaccess.read_lef(path)
    except pinaccess.AccessError as err:
        raise ReportError(str(err)) from None
    if name not in macros:
        raise ReportError(f"{path}: no MACRO {name}")
    return macros[name]


# met1 across the gate channel

def channel_crossings(horizontal, vertical, lower, upper):
    """Nets with one piece of met1 that runs from the lower contact row's track, or below
    it, to the upper row's track or above it. Horizontal edges join (line, track) to
    (line + 1, track), vertical edges (line, track) to (line, track + 1); a net whose met1
    reaches both rows only in separate pieces does not cross."""
    crossing = []
    for net in sorted(set(horizontal) | set(vertical)):
        parent = {}

        def root(node):
            parent.setdefault(node, node)
            while parent[node] != node:
                parent[node] = parent[parent[node]]
                node = parent[node]
            return node

        def join(a, b):
            parent[root(a)] = root(b)

        for line, track in horizontal.get(net, []):
            join((line, track), (line + 1, track))
        for line, track in vertical.get(net, []):
            join((line, track), (line, track + 1))
        pieces = {}
        for node in parent:
            pieces.setdefault(root(node), []).append(node[1])
        if any(min(tracks) <= lower and max(tracks) >= upper for tracks in pieces.values()):
            crossing.append(net)
    return tuple(crossing)


# one cell

def sites_of(width, site, path):
    if width <= 0 or width % site:
        raise ReportError(f"{path}: width {width} nm is not a whole number of {site} nm sites")
    return width // site


def cell_report(name, build, template):
    json_path = Path(build) / "solve" / f"{name}.json"
    lef_path = Path(build) / "lef" / f"{name}.lef"
    report = read_solve(json_path)
    wall = value(report, "wall_seconds", (int, float), json_path, "")
    macro = read_macro(lef_path, name)
    obstructions = len(macro["obs"].get("met1", []))
    if report.get("status") == "template":
        if macro["size"] is None:
            raise ReportError(f"{lef_path}: MACRO {name} has no SIZE")
        width = round(macro["size"][0] * 1000)
        return CellReport(name, sites_of(width, template.site, lef_path), wall, (), None, None, obstructions)

    placement = value(report, "placement", dict, json_path, "")
    width = value(placement, "width", int, json_path, "placement.")
    stages = [stage(value(report, "placement_solve", dict, json_path, ""), "placement", json_path,
                    "placement_solve.")]
    routing_stages = value(report, "routing_stages", list, json_path, "")
    if not routing_stages:
        raise ReportError(f"{json_path}: routing_stages is empty")
    for index, entry in enumerate(routing_stages):
        where = f"routing_stages[{index}]."
        stages.append(stage(entry, value(entry, "stage", str, json_path, where), json_path, where))
    wiring = value(value(report, "routing_solve", dict, json_path, ""), "stage", str, json_path, "routing_solve.")
    routing = value(report, "routing", dict, json_path, "")
    rows = template.row_tracks
    crossing = channel_crossings(edges(routing, "met1", json_path), edges(routing, "met1_vertical", json_path),
                                 rows["lower"], rows["upper"])
    return CellReport(name, sites_of(width, template.site, json_path), wall, tuple(stages), wiring, crossing,
                      obstructions)


# printing

def lines(found):
    plural = "site" if found.sites == 1 else "sites"
    if not found.stages:
        head = f"{found.cell}: {found.sites} {plural}, built in {found.wall_seconds:.1f} s, drawn from the row template"
        body = ["  no solve stages", "  met1 across the gate channel: not routed"]
    else:
        head = f"{found.cell}: {found.sites} {plural}, built in {found.wall_seconds:.1f} s"
        body = [f"  {'stage':<16} {'status':<12} {'deterministic time':>18} {'wall time (s)':>14}  wiring"]
        for s in found.stages:
            body.append(f"  {s.name:<16} {s.status:<12} {s.deterministic_time:>18.3f} {s.wall_seconds:>14.1f}"
                        + ("  kept" if s.name == found.wiring else ""))
            if s.hint:
                body.append(f"    {s.hint}")
        nets = f" ({', '.join(found.crossing)})" if found.crossing else ""
        body.append(f"  met1 across the gate channel: {len(found.crossing)} "
                    f"{'net' if len(found.crossing) == 1 else 'nets'}{nets}")
    body.append(f"  met1 obstructions in the LEF: {found.met1_obstructions}")
    return [head] + body


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m detrak.solvereport")
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--build", default="build")
    args = parser.parse_args(argv)
    try:
        template = Template(rule_table.load())
    except rule_table.RuleError as err:
        print(f"error: {err}", file=sys.stderr)
        return 2
    found, errors = [], []
    for name in args.cells:
        try:
            found.append(cell_report(name, args.build, template))
        except ReportError as err:
            errors.append(str(err))
    # a report with holes is not printed at all
    if errors:
        for error in errors:
            print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(line for cell in found for line in lines(cell)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
