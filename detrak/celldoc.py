"""The cell reference doc/cells.rst: python -m detrak.celldoc [--out doc/cells.rst] CELL ...

Every figure comes from a named source: the function table, the hand-written schematic
cells/CELL.spice, the solve report build/solve/CELL.json and the LEF lef/CELL.lef of the
build, the committed Liberty lib/detrak__CORNER.lib, and a DC run of the extracted
netlist build/extracted/CELL.spice (python -m detrak.dclogic) at the typical corner.
"""

import argparse
import json
import sys
from pathlib import Path

from . import cells, dclogic, lef, liberty, netlist, spice

GENERATOR = "python -m detrak.celldoc"
CORNERS = ("tt_025C_0v60", "ss_n40C_0v60")
TYPICAL = CORNERS[0]

# transistor counts of the approximate-arithmetic paper, and why the library's differ
PAPER = {
    "detrak__pa2_1": (20, "section 3.2"),
}
ADDED = {
    "detrak__inv_1": [],
    "detrak__ha_1": [
        "2 for B2, a second copy of B: an input drives only gates, so the multiplexer's "
        "data B comes from an inverter of BB",
        "2 for COUT's own inverter after the NAND2, so that COUT is a static stage and "
        "the series n-channel pair, not a series p-channel pair, carries the AND",
    ],
    "detrak__pa2_1": [
        "6 for XB, YB and CINB: an input drives only gates, so the multiplexers' data and "
        "the complemented selects come from inverters",
        "2 for Y2, the true copy of Y as multiplexer data",
        "2 for P, the select of the carry multiplexer restored from the XNOR node Q",
        "4 for the final stages: COUT and SUM each from an inverter chain of its own "
        "behind the carry node M, so that neither output drives the other",
    ],
}
PAPER_ERRORS = {
    # the approximate-arithmetic paper, section 4.2 (and in words in section 3.2)
    "detrak__pa2_1": [{"X": 0, "Y": 0, "CIN": 0}, {"X": 1, "Y": 0, "CIN": 1}],
}


class DocError(Exception):
    pass


def vector_text(vector):
    return " ".join(f"{k}={v}" for k, v in vector.items())


def solve_report(name, build):
    path = Path(build) / "solve" / f"{name}.json"
    if not path.is_file():
        raise DocError(f"no solve report {path}")
    return json.loads(path.read_text())


def sites(name, rules_site=0.46):
    path = spice.ROOT / "lef" / f"{name}.lef"
    macro = lef.parse(path.read_text(), str(path)).get(name)
    if not macro:
        raise DocError(f"{path}: no macro {name}")
    width, _ = macro["size"]
    return width, round(width / rules_site)


def library(corner):
    path = spice.ROOT / "lib" / f"detrak__{corner}.lib"
    if not path.is_file():
        raise DocError(f"no Liberty {path}")
    return liberty.parse(path.read_text())


def pin_caps(lib, name, cell):
    group = [g for g in lib.all("cell") if g.name == name]
    if len(group) != 1:
        raise DocError(f"the Liberty holds {len(group)} cells {name}")
    caps = {}
    for pin in cell.inputs:
        value = group[0].one("pin", pin).attributes.get("capacitance")
        caps[pin] = float(value)
    return caps


def capacitance_scale(lib):
    """Farads per capacitance unit of the library."""
    found = lib.values("capacitive_load_unit")
    units = {"ff": 1e-15, "pf": 1e-12}
    if len(found) != 1 or len(found[0]) != 2 or found[0][1].strip('"').lower() not in units:
        raise DocError(f"capacitive_load_unit {found} is not one of {', '.join(units)}")
    return float(found[0][0]) * units[found[0][1].strip('"').lower()]


def worst_delays(lib, name, cell):
    """(largest middle-entry delay, largest delay of any entry) in ns over all arcs."""
    scale = liberty.time_scale(lib) / 1e-9
    group = [g for g in lib.all("cell") if g.name == name][0]
    middle = largest = 0.0
    for output in cell.outputs:
        for timing in group.one("pin", output).all("timing"):
            for kind in ("cell_rise", "cell_fall"):
                slews, loads, rows = liberty.table(timing.one(kind), lib)
                middle = max(middle, rows[len(slews) // 2][len(loads) // 2] * scale)
                largest = max(largest, max(max(r) for r in rows) * scale)
    return middle, largest


def section(name, build, dc):
    cell = cells.get(name)
    schematic = netlist.read(spice.ROOT / "cells" / f"{name}.spice", cell.ports)
    report = solve_report(name, build)
    width, count_sites = sites(name)
    title = f"``{name}``"
    lines = [title, "-" * len(title), "",
             f"{cell.about[0].upper() + cell.about[1:]}. Ports {', '.join(cell.ports)}.", ""]
    lines += [f"* {pin} = ``{cells.render(expr, 'liberty')}``" for pin, expr in cell.outputs.items()]
    lines.append("")
    count = len(schematic.devices)
    paper = PAPER.get(name)
    text = f"Transistors: {count} in ``cells/{name}.spice``"
    text += f"; the paper counts {paper[0]} ({paper[1]})." if paper else "."
    lines.append(text)
    for reason in ADDED.get(name, []):
        lines.append(f"  - {reason}")
    lines.append("")
    place, routing = report["placement_solve"], report["routing_solve"]
    lines.append(f"Width: {count_sites} sites ({width:.2f} um), {report['placement']['columns']} columns, "
                 f"{report['placement']['breaks']} diffusion breaks (``build/solve/{name}.json``).")
    lines.append(f"Solver: placement {place['status']} (objective {place['objective']:.0f}, bound "
                 f"{place['bound']:.0f}, {place['deterministic_time']} deterministic units); routing "
                 f"{routing['status']} (objective {routing['objective']:.0f}, bound {routing['bound']:.0f}, "
                 f"{routing['deterministic_time']} units after a feasibility solve of "
                 f"{report['routing_feasibility']['deterministic_time']} units), "
                 f"{report['attempts']} placement(s) tried.")
    cut = sorted({p["column"] for p in report["routing"]["pads"]
                  if {q["row"] for q in report["routing"]["pads"] if q["column"] == p["column"]} == {"lower", "upper"}})
    lines.append(f"Cut columns (a pad in each contact row): {', '.join(map(str, cut)) or 'none'}.")
    lines.append("")
    lines.append("Pin capacitance (fF) and worst delay (ns, middle table entry / whole table) "
                 "from the committed Liberty:")
    lines.append("")
    for corner in CORNERS:
        lib = library(corner)
        caps = pin_caps(lib, name, cell)
        middle, largest = worst_delays(lib, name, cell)
        scale = capacitance_scale(lib) / 1e-15
        cap_text = ", ".join(f"{pin} {value * scale:.2f}" for pin, value in caps.items())
        lines.append(f"* {corner}: {cap_text}; worst delay {middle:.3f} / {largest:.3f}")
    lines.append("")
    if dc is not None:
        table = dc[name]
        bad = dclogic.mismatches(table)
        lines.append(f"DC run of the extracted netlist at {TYPICAL}: "
                     + ("every vector gives the function table's levels." if not bad else
                        f"{len(bad)} vectors differ from the function table: "
                        + "; ".join(vector_text(v) for v, _, _ in bad) + "."))
        lines.append("")
    if all(pin in cell.outputs for pin in cells.ADDER_WEIGHTS):
        lines += errors(name, cell, dc)
    return lines


def errors(name, cell, dc):
    lines = []
    table = cells.adder_errors(cell)
    listed = "; ".join(f"{vector_text(v)} (exact {e}, distance {d})" for v, _, e, d in table) or "none"
    lines.append(f"Adder errors from the function table: {listed}.")
    if dc is not None:
        measured = {tuple(v.values()): got for v, _, got, _ in dc[name]}
        if any(None in got.values() for got in measured.values()):
            lines.append("Adder errors of the circuit: not computed, an output had no level.")
        else:
            circuit = cells.adder_errors(cell, lambda vector: measured[tuple(vector.values())])
            text = "; ".join(vector_text(v) for v, _, _, _ in circuit) or "none"
            lines.append(f"Adder errors of the circuit as drawn (DC run at {TYPICAL}): {text}.")
    if name in PAPER_ERRORS:
        paper = PAPER_ERRORS[name]
        ours = [v for v, _, _, _ in table]
        lines.append("Adder errors as the paper lists them (section 4.2): "
                     + "; ".join(vector_text(v) for v in paper) + ".")
        only_paper = [v for v in paper if v not in ours]
        only_ours = [v for v in ours if v not in paper]
        if only_paper or only_ours:
            lines.append("Difference: the paper lists "
                         + ("; ".join(vector_text(v) for v in only_paper) or "nothing more")
                         + ", which the equations give no error for; the equations give "
                         + ("; ".join(vector_text(v) for v in only_ours) or "nothing more")
                         + ", which the paper does not list. At X=1 Y=0 CIN=1 the carry is 1 and "
                         "SUM = !COUT = 0, which is the exact sum bit.")
    lines.append("")
    return lines


def write(names, out, build="build", dc_run=True):
    dc = None
    if dc_run:
        dc = {name: dclogic.run(name, TYPICAL) for name in names}
    text = [f".. written by {GENERATOR}; do not edit", "", "Cells", "=====", "",
            "Figures come from the build of the commit this file was written with: the solve "
            "reports in ``build/solve``, the LEF views in ``lef/``, the Liberty files in "
            "``lib/`` and a DC run of the extracted netlists at the typical corner "
            "(``python -m detrak.dclogic``).", ""]
    for name in names:
        text += section(name, build, dc)
    Path(out).write_text("\n".join(text).rstrip("\n") + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="doc/cells.rst")
    args = parser.parse_args(argv)
    try:
        write(args.cells, args.out)
    except (DocError, dclogic.LogicError, liberty.LibertyError, netlist.NetlistError) as err:
        print(f"celldoc: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
