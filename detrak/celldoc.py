"""The cell reference: python -m detrak.celldoc [--out doc/cells.rst] CELL ..."""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

from . import cells, characterise, dclogic, lef, liberty, netlist, spice, stinv, vmin

GENERATOR = "python -m detrak.celldoc"
TYPICAL = dclogic.TYPICAL
CORNERS = (TYPICAL, "ss_n40C_0v60")
SIGNOFF = "signoff run signoff/detrak.toml"
VALUES = "build/signoff/detrak/spec/values.csv"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]

LEAKAGE_PAPER = "Design and Analysis of Low Leakage 1-Bit Adder for Inexact Computing"

# transistor counts of the papers, and why the library's differ; the approximate-arithmetic
# paper is the one named by no title
PAPER = {
    "detrak__pa1_1": (14, "section 3.1"),
    "detrak__pa2_1": (20, "section 3.2"),
    "detrak__apx42_1": (30, "section 3.3"),
    "detrak__mfa_1": ("24 in the text, 28 in Table II", "section II", LEAKAGE_PAPER),
}
ADDED = {
    "detrak__inv_1": [],
    "detrak__apx42_1": [
        "the paper's 30 come from two 10-transistor XOR blocks and multiplexer OR and AND "
        "blocks, so the counts are not matched device for device; here the input complements "
        "(8) serve both the XOR stages and CARRY, which is one AOI22 (8)",
        "24 for three static XOR stages, each an AOI22 of two signals and their complements, "
        "in place of transmission-gate multiplexers, so that every column of the cell holds "
        "one gate net in both strips; the 42-transistor multiplexer circuit found no routing "
        "(design review, case 91)",
        "4 for PB and QB, the complements that the third XOR stage takes",
    ],
    "detrak__stinv_1": [
        "4 for the two inverters behind the six-transistor Schmitt core, because in the "
        "plain circuit the output drives the gates of the feedback devices, which the cell "
        "rules refuse",
    ],
    "detrak__ha_1": [
        "2 for B2, a second copy of B: an input drives only gates, so the multiplexer's "
        "data B comes from an inverter of BB",
        "2 for COUT's own inverter after the NAND2, so that COUT is a static stage and "
        "the series n-channel pair, not a series p-channel pair, carries the AND",
    ],
    "detrak__pa1_1": [
        "the paper gives its circuit as a figure only, described as a transmission-gate "
        "multiplexer for the XNOR and inverters, so the counts are not matched device for "
        "device; here 14 transistors make XB and YB (4), the multiplexer (4), SUM's NAND2 "
        "with CIN (4) and SUM's inverter (2)",
        "2 for Y2, a second copy of Y: an input drives only gates, so the multiplexer's data "
        "Y comes from an inverter of YB",
        "2 for the inverter that restores COUT from XB, because an output is never a bare "
        "wire to an input (the paper connects the carry to X)",
    ],
    "detrak__mfa_1": [
        "the paper shows the conventional mirror adder as a figure only, so the counts are "
        "not matched device for device; here its carry stage (10) makes COUTB and its sum "
        "stage (14) makes SB, the 24 of the text",
        "4 for the inverters that drive COUT from COUTB and SUM from SB, which the 28 of "
        "Table II hold, because both stages give complements and COUTB drives the sum "
        "stage, so neither can be an output",
    ],
    "detrak__pa2_1": [
        "2 for the inverter that drives COUT from the carry node M, because a "
        "transmission gate is never the last stage (the paper takes COUT from the "
        "multiplexer)",
        "2 for N1, so that SUM comes from a stage of its own behind M rather than from an "
        "inverter on COUT (the paper inverts COUT)",
    ],
}
# the paper's error tables, kept as printed
PAPER_TABLES = {
    "detrak__pa1_1": ("tests/fixtures/pa1_paper_table1.tsv", "Table 1, section 3.1"),
    "detrak__apx42_1": ("tests/fixtures/apx42_paper_table3.tsv", "Table 3, section 3.3"),
}
PAPER_ERRORS = {
    # the approximate-arithmetic paper, section 4.2 (and in words in section 3.2)
    "detrak__pa2_1": [{"X": 0, "Y": 0, "CIN": 0}, {"X": 1, "Y": 0, "CIN": 1}],
}


class DocError(Exception):
    pass


def vector_text(vector):
    return " ".join(f"{k}={v}" for k, v in vector.items())


def paper_count(name):
    """The paper's transistor count of a cell, as the parenthesis after the library's, or ""."""
    if name not in PAPER:
        return ""
    count, where, *title = PAPER[name]
    return f" ({title[0]}, {where}: {count})" if title else f" (the paper: {count}, {where})"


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


def leakage_text(lib, name):
    units = {"1pW": 1e-12, "1nW": 1e-9, "1uW": 1e-6}
    unit = lib.attributes.get("leakage_power_unit", "").strip('"')
    if unit not in units:
        raise DocError(f"leakage_power_unit {unit!r} is not one of {', '.join(units)}")
    group = [g for g in lib.all("cell") if g.name == name][0]
    watts = float(group.attributes["cell_leakage_power"]) * units[unit]
    return f"{liberty.number(float(f'{watts / 1e-15:.3g}'))} fW"


def worst_delays(lib, name, cell):
    """(largest delay at the library's middle slew and load, largest delay of any entry) in ns over all arcs."""
    scale = liberty.time_scale(lib) / 1e-9
    group = [g for g in lib.all("cell") if g.name == name][0]
    middle = largest = 0.0
    for output in cell.outputs:
        for timing in group.one("pin", output).all("timing"):
            for kind in ("cell_rise", "cell_fall"):
                slews, loads, rows = liberty.table(timing.one(kind), lib)
                middle = max(middle, liberty.at_template_middle(timing.one(kind), lib) * scale)
                largest = max(largest, max(max(r) for r in rows) * scale)
    return middle, largest


def supply_floors(path, names):
    """{cell: {corner: volts}} of the vmin rows, on the layout, in a sign-off run's spec/values.csv."""
    try:
        text = Path(path).read_text()
    except OSError as err:
        raise DocError(f"{path}: {err.strerror}; the minimum supplies come from {SIGNOFF}") from None
    rows = list(csv.reader(text.splitlines()))
    if not rows or rows[0] != VALUES_HEADER:
        raise DocError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    found = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(VALUES_HEADER):
            raise DocError(f"{path}: row {number} has {len(row)} fields: {','.join(row)!r}")
        bench, where, value, unit, netlist_kind = row
        if not bench.startswith("vmin_"):
            continue
        try:
            volts = float(value)
        except ValueError:
            volts = math.nan
        if not math.isfinite(volts) or volts <= 0 or unit != "V" or netlist_kind != "layout":
            raise DocError(f"{path}: row {number} is not a supply in V on the layout: {','.join(row)!r}")
        key = ("detrak__" + bench[len("vmin_"):], where)
        if key in found:
            raise DocError(f"{path}: row {number} repeats {bench} at {where}")
        found[key] = volts
    missing = [f"{name} at {corner}" for name in names for corner in CORNERS if (name, corner) not in found]
    if missing:
        raise DocError(f"{path}: no vmin figure for {', '.join(missing)}")
    return {name: {corner: found[name, corner] for corner in CORNERS} for name in names}


def supply_text(floors):
    words = []
    for corner, volts in floors.items():
        text = f"{1000 * volts:.0f} mV at {corner}"
        if volts <= vmin.grid(spice.corner(corner).vdd)[-1]:
            text += " (the lowest step of the sweep)"
        words.append(text)
    return ", ".join(words)


def section(name, build, dc, floors):
    cell = cells.get(name)
    schematic = netlist.read(spice.ROOT / "cells" / f"{name}.spice", cell.ports)
    report = solve_report(name, build)
    width, count_sites = sites(name)
    title = f"``{name}``"
    lines = [title, "-" * len(title), "",
             f"{cell.about[0].upper() + cell.about[1:]}, with ports {', '.join(cell.ports)}.", ""]
    rows = [(f"output {pin}", f"``{cells.render(expr, 'liberty')}``", "function table")
            for pin, expr in cell.outputs.items()]
    count = str(len(schematic.devices)) + paper_count(name)
    rows.append(("transistors", count, f"``cells/{name}.spice``"))
    placement = report["placement"]
    rows.append(("width", f"{count_sites} sites ({width:.2f} um), {placement['columns']} columns, "
                 f"{placement['breaks']} diffusion breaks", f"``lef/{name}.lef``"))
    parts = [("placement", report["placement_solve"])]
    parts += [(f"routing, {part['stage']}", part) for part in report["routing_stages"]]
    for word, part in parts:
        text = f"{part['status']}, {part['deterministic_time']} deterministic units"
        if part.get("objective") is not None:
            text += f", objective {part['objective']:.0f}, bound {part['bound']:.0f}"
        if "router" in part:
            router = part["router"]
            if router["result"] == "hint":
                rounds = router["rounds"]
                text += (f"; the constructive router gave its wiring as the hint after {rounds} "
                         f"{'round' if rounds == 1 else 'rounds'}")
            else:
                text += f"; the constructive router gave no hint ({router['result']})"
        if part.get("hint") and "changed" in part:
            text += f"; from the {part['hint']} hint, {part['changed']} variables changed and the wire cost "
            if part["hint_cost"] == part["result_cost"]:
                text += f"stayed at {part['hint_cost']}"
            else:
                text += f"went from {part['hint_cost']} to {part['result_cost']}"
            if part["changed"] == 0:
                text += ", so CP-SAT only confirmed the hinted wiring"
        rows.append((word, text, f"``build/solve/{name}.json``"))
    if not report["routing_solve"]["polished"]:
        rows.append(("routing", "the wiring of the pin-access stage (the shortest-wiring stage found none in "
                     "its limit)", f"``build/solve/{name}.json``"))
    pads = report["routing"]["pads"]
    cut = sorted({p["column"] for p in pads
                  if {q["row"] for q in pads if q["column"] == p["column"]} == {"lower", "upper"}})
    rows.append(("cut columns", ", ".join(map(str, cut)) or "none", f"``build/solve/{name}.json``"))
    load = "the cell's own middle load" if name in characterise.DRIVES else "load"
    for corner in CORNERS:
        lib = library(corner)
        source = f"``lib/detrak__{corner}.lib``"
        if not cell.inputs:
            rows.append((f"leakage, {corner}", leakage_text(lib, name), source))
            continue
        scale = capacitance_scale(lib) / 1e-15
        caps = pin_caps(lib, name, cell)
        middle, largest = worst_delays(lib, name, cell)
        rows.append((f"pin capacitance, {corner}",
                     ", ".join(f"{pin} {value * scale:.2f} fF" for pin, value in caps.items()), source))
        rows.append((f"worst delay, {corner}",
                     f"{middle:.1f} ns at the library's middle slew and {load}, {largest:.1f} ns over the table",
                     source))
    rows.append(("minimum functional supply", supply_text(floors[name]),
                 f"``{SIGNOFF}``, bench ``vmin_{name[len('detrak__'):]}``"))
    if dc is not None:
        bad = dclogic.mismatches(dc[name])
        rows.append((f"DC levels, {TYPICAL}",
                     "as the function table" if not bad else
                     f"{len(bad)} vectors differ: " + "; ".join(vector_text(v) for v, _, _ in bad),
                     f"``python -m detrak.dclogic {name}``"))
    if name == stinv.CELL:
        for corner in CORNERS:
            result = stinv.measure(stinv.by_hand(corner))
            rows.append((f"switching points (DC sweeps), {corner}",
                         f"VT+ {1000 * result.vt_plus:.1f} mV, VT- {1000 * result.vt_minus:.1f} mV, "
                         f"hysteresis {1000 * result.hysteresis:.1f} mV",
                         f"``python -m detrak.stinv --corner {corner}``"))
    lines += [".. list-table::", "   :header-rows: 1", "", "   * - figure", "     - value", "     - source"]
    for figure, value, source in rows:
        lines += [f"   * - {figure}", f"     - {value}", f"     - {source}"]
    lines.append("")
    if name in characterise.DRIVES:
        factor = characterise.DRIVES[name]
        loads = characterise.index_of(spice.corner(TYPICAL), name).loads
        lines += [f"The cell drives {factor} times the load of INV_1, so its Liberty tables take loads of "
                  f"their own, from {loads[0] / 1e-15:g} to {loads[-1] / 1e-15:g} fF, {factor} times the "
                  "library's.", ""]
    if not cell.inputs:
        lines += ["The cell has no inputs, so its Liberty has no timing arc and one leakage figure a "
                  "corner. No device has a voltage across its channel and no junction is biased, so the "
                  "operating point gives no current beyond its own rounding and the figure is 0.", ""]
    if name in characterise.SLOW_EDGES:
        tops = ", ".join(f"{slews[-1] / 1000:g} us at {corner}" for corner, slews in
                         characterise.SLOW_EDGES[name].items())
        lines += ["The cell conditions slow edges, so its Liberty tables have slews of their own, up to "
                  f"{tops} (20 to 80%)."]
        if name == stinv.CELL:
            lines[-1] += (" The transfer curves up and down at both corners are drawn by ``make pictures`` "
                          f"into ``build/pictures/{name}_transfer.svg``. On faster input ramps at "
                          "ss_n40C_0v60 the switching points lie further apart, and the Liberty tables "
                          "give the timing of such edges.")
        lines.append("")
    reasons = ADDED.get(name, [])
    if reasons:
        lines.append("Transistors added:")
        lines.append("")
        lines += [f"* {reason}" for reason in reasons]
        lines.append("")
    if name in PAPER_TABLES:
        lines += paper_comparison(name, cell, dc)
    elif cells.weights_of(cell):
        lines += errors(name, cell, dc)
    return lines


def measured_outputs(dc, name):
    """outputs_of(vector) from a DC run's levels, or None when an output had no level."""
    measured = {tuple(v.values()): got for v, _, got, _ in dc[name]}
    if any(None in got.values() for got in measured.values()):
        return None
    return lambda vector: measured[tuple(vector.values())]


def errors(name, cell, dc, drawn="the circuit as drawn"):
    lines = []
    table = cells.adder_errors(cell)
    listed = "; ".join(f"{vector_text(v)} (exact {e}, distance {d})" for v, _, e, d in table) or "none"
    lines.append(f"Adder errors from the function table: {listed}.")
    if dc is not None:
        outputs_of = measured_outputs(dc, name)
        if outputs_of is None:
            lines.append("Adder errors of the circuit: not computed, an output had no level.")
        else:
            circuit = cells.adder_errors(cell, outputs_of)
            text = "; ".join(vector_text(v) for v, _, _, _ in circuit) or "none"
            lines.append(f"Adder errors of {drawn} (DC run at {TYPICAL}): {text}.")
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


def read_paper_table(path, cell):
    """{input bits: (sum, carry, difference)} of a paper's error table kept as printed:
    comment lines, a header of the inputs then sum, carry and difference, and a row for
    each vector printed, of 0 and 1 and a whole difference."""
    path = spice.ROOT / path
    try:
        lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as err:
        raise DocError(f"{path}: {err.strerror}") from None
    header = list(cell.inputs) + ["sum", "carry", "difference"]
    if not lines or lines[0].split() != header:
        raise DocError(f"{path}: the header is not {' '.join(header)}")
    rows = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(header) or any(word not in ("0", "1") for word in words[:-1]) \
                or not words[-1].isdigit():
            raise DocError(f"{path}: row {number} is not {len(header) - 1} values of 0 or 1 and a "
                           f"difference: {line.strip()!r}")
        bits = tuple(int(word) for word in words[:len(cell.inputs)])
        if bits in rows:
            raise DocError(f"{path}: row {number} repeats {''.join(map(str, bits))}")
        rows[bits] = tuple(int(word) for word in words[len(cell.inputs):])
    if not rows:
        raise DocError(f"{path}: no rows")
    return rows


def rows_text(labels):
    return ("the row " if len(labels) == 1 else "the rows ") + ", ".join(labels)


def paper_comparison(name, cell, dc, path=None):
    """The error table from the function table, beside the paper's, row by row."""
    kept, where = PAPER_TABLES[name]
    path = path or kept
    paper = read_paper_table(path, cell)
    ours = cells.error_table(cell)
    total = "SUM"
    carry = next(pin for pin in cells.weights_of(cell) if pin != total)
    lines = [f"Errors against the exact count of ones ({' + '.join(cell.inputs)} against "
             f"2 {carry} + {total}), from the function table, beside the paper's error table ({where}) "
             "as printed, with one more column for the difference that the paper's own sum and carry "
             "give:", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - " + "".join(cell.inputs), f"     - {total}", f"     - {carry}", "     - exact",
             "     - difference", "     - paper sum", "     - paper carry", "     - paper difference",
             "     - from its sum and carry"]
    missing, outputs_differ, errors_differ, inconsistent = [], [], [], []
    for vector, outputs, value, exact in ours:
        bits = tuple(vector.values())
        label = "".join(map(str, bits))
        difference = exact - value
        lines += [f"   * - {label}", f"     - {outputs[total]}", f"     - {outputs[carry]}", f"     - {exact}",
                  f"     - {difference}"]
        if bits not in paper:
            missing.append(label)
            lines += ["     - not printed"] * 4
            continue
        printed_sum, printed_carry, printed_difference = paper[bits]
        own = exact - (2 * printed_carry + printed_sum)
        lines += [f"     - {printed_sum}", f"     - {printed_carry}", f"     - {printed_difference}",
                  f"     - {own}"]
        if (printed_sum, printed_carry) != (outputs[total], outputs[carry]):
            outputs_differ.append(label)
        if (printed_difference != 0) != (difference != 0):
            errors_differ.append(label)
        if printed_difference != abs(own):
            inconsistent.append(f"{label} ({printed_difference} printed, {abs(own)} from them)")
    errors_ours = ["".join(map(str, v.values())) for v, _, value, exact in ours if value != exact]
    errors_paper = ["".join(map(str, bits)) for bits, (_, _, d) in sorted(paper.items()) if d]
    lines += ["",
              f"The equations give {len(errors_ours)} errors of the {len(ours)} vectors "
              f"({', '.join(errors_ours)}); "
              f"the paper's table lists {len(errors_paper)} ({', '.join(errors_paper)}) in "
              f"{len(paper)} rows."]
    if missing:
        lines[-1] += f" It prints no row for {', '.join(missing)}."
    if outputs_differ:
        lines.append(f"Its {total} or {carry} differs from the equations in {rows_text(outputs_differ)}.")
    elif not missing:
        lines.append(f"Its {total} and {carry} are those of the equations in every row.")
    if errors_differ:
        lines.append(f"It marks an error differently from the equations in {rows_text(errors_differ)}.")
    if inconsistent:
        lines.append(f"Its difference is not the one that its own sum and carry give in {rows_text(inconsistent)}.")
    if dc is not None:
        outputs_of = measured_outputs(dc, name)
        if outputs_of is None:
            lines.append(f"The DC run at {TYPICAL} gave an output with no level, so the circuit's table "
                         "is not computed.")
        else:
            circuit = cells.error_table(cell, outputs_of)
            other = ["".join(map(str, a[0].values())) for a, b in zip(circuit, ours) if a[1:] != b[1:]]
            lines.append(f"A DC run of the extracted netlist at {TYPICAL} over all {len(ours)} vectors gives "
                         + (f"another table, in the rows {', '.join(other)}." if other else "the same table."))
    lines.append("")
    return lines


def unbuilt(name, folder):
    """A cell whose layout is not built yet: its schematic, and a DC run of the schematic."""
    cell = cells.get(name)
    schematic = netlist.read(spice.ROOT / "cells" / f"{name}.spice", cell.ports)
    title = f"``{name}``"
    lines = [title, "-" * len(title), "",
             f"{cell.about[0].upper() + cell.about[1:]}, with ports {', '.join(cell.ports)}. Its layout "
             "is not built yet, so the figures below come from the function table and the "
             f"schematic ``cells/{name}.spice``, which holds {len(schematic.devices)} transistors"
             + paper_count(name) + ".", ""]
    reasons = ADDED.get(name, [])
    if reasons:
        lines += ["Transistors added:", ""] + [f"* {reason}" for reason in reasons] + [""]
    table = dclogic.run(name, TYPICAL, netlist=spice.ROOT / "cells" / f"{name}.spice",
                        folder=Path(folder) / name)
    bad = dclogic.mismatches(table)
    lines.append(f"A DC run of the schematic at {TYPICAL} gives "
                 + ("the function table's levels for every vector." if not bad else
                    f"other levels for {'; '.join(vector_text(v) for v, _, _ in bad)}.")
                 + " The same run of the extracted netlist waits for the layout.")
    lines.append("")
    if cells.weights_of(cell):
        lines += errors(name, cell, {name: table}, drawn="the schematic")
    return lines


def write(names, out, build="build", dc_run=True, schematic_only=(), values=None):
    floors = supply_floors(values or spice.ROOT / VALUES, names)
    dc = None
    if dc_run:
        dc = {name: dclogic.run(name, TYPICAL) for name in names}
    text = [f".. written by {GENERATOR}; do not edit", "", "Cells", "=====", "",
            "Figures come from the build of the commit this file was written with: the solve "
            "reports in ``build/solve``, the LEF views in ``lef/``, the Liberty files in "
            "``lib/`` and a DC run of the extracted netlists at the typical corner "
            "(``python -m detrak.dclogic``). The minimum functional supply comes from the vmin bench "
            f"of ``{SIGNOFF}`` on the extracted netlist (read from ``{VALUES}``). It is the lowest "
            "step of a 10 mV grid, walking down from 0.6 V, at which every input vector still holds "
            "every output within 10% of its rail.", ""]
    for name in names:
        text += section(name, build, dc, floors)
    for name in schematic_only:
        text += unbuilt(name, Path(build) / "dclogic")
    Path(out).write_text("\n".join(text).rstrip("\n") + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="doc/cells.rst")
    parser.add_argument("--schematic-only", nargs="*", default=[],
                        help="cells whose layout is not built yet")
    parser.add_argument("--values", help=f"spec/values.csv of {SIGNOFF}; default {VALUES}")
    args = parser.parse_args(argv)
    try:
        write(args.cells, args.out, schematic_only=args.schematic_only, values=args.values)
    except (DocError, dclogic.LogicError, liberty.LibertyError, netlist.NetlistError, stinv.StinvError) as err:
        print(f"celldoc: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
