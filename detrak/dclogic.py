"""DC logic levels of a cell over its truth table: python -m detrak.dclogic CELL [--corner CORNER] [--netlist PATH]"""

import argparse
import math
import sys
from pathlib import Path

from . import cells, spice, vmin

HIGH, LOW = vmin.HIGH, vmin.LOW
TYPICAL = "tt_025C_0v60"


class LogicError(Exception):
    pass


def level(volts, supply):
    """1 above 90% of the supply, 0 below 10%, None between."""
    if not (math.isfinite(volts) and math.isfinite(supply)) or supply <= 0:
        raise LogicError(f"no usable level: {volts} V at a supply of {supply} V")
    if volts > HIGH * supply:
        return 1
    if volts < LOW * supply:
        return 0
    return None


def levels(cell, measured, supply):
    """Logic levels of every vector, measured[i][pin] in volts, in truth-table order."""
    rows = cell.truth_table()
    if len(measured) != len(rows):
        raise LogicError(f"{len(measured)} measured vectors for {len(rows)} rows of the truth table")
    out = []
    for (vector, expected), volts in zip(rows, measured):
        missing = [pin for pin in expected if pin not in volts]
        if missing:
            raise LogicError(f"no level read for output {' '.join(missing)}")
        out.append((vector, expected, {pin: level(volts[pin], supply) for pin in expected},
                    dict(volts)))
    return out


def mismatches(table):
    return [(vector, expected, got) for vector, expected, got, _ in table if got != expected]


def run(cell_name, corner_name, netlist=None, folder=None):
    cell = vmin.logic_cell(cell_name)
    try:
        corner = spice.corner(corner_name)
        header = spice.header(corner)
    except spice.SpiceError as err:
        raise LogicError(str(err)) from None
    netlist = Path(netlist) if netlist else spice.ROOT / "build" / "extracted" / f"{cell_name}.spice"
    folder = Path(folder) if folder else spice.ROOT / "build" / "dclogic" / cell_name / corner.name
    rows = cell.truth_table()
    if not netlist.is_file():
        raise LogicError(f"no netlist {netlist}")
    ports = vmin.subckt_ports(netlist.read_text(), cell.name)
    folder.mkdir(parents=True, exist_ok=True)
    data = folder / vmin.DATA
    if data.exists():
        data.unlink()
    # the vmin deck swept over one step: the corner's vdd
    setup = vmin.Setup(corner.name, corner.vdd, header, netlist.resolve(), folder.resolve())
    text = vmin.deck(cell, setup, rows, ports, steps=[corner.vdd])
    try:
        spice.run(text, folder, "dclogic")
    except spice.SpiceError as err:
        raise LogicError(str(err)) from None
    return read(data, cell, corner.vdd)


def read(path, cell, vdd):
    """Levels from the one-step wrdata table of the deck."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no data {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    rows = cell.truth_table()
    names = vmin.probes(cell, rows)
    if not lines or [h.lower() for h in lines[0].split()[1:]] != names:
        raise LogicError(f"{path}: columns are not v-sweep then {names}")
    if len(lines) != 2:
        raise LogicError(f"{path}: {len(lines) - 1} rows for one supply step")
    try:
        numbers = [float(word) for word in lines[1].split()]
    except ValueError:
        raise LogicError(f"{path}: cannot read {lines[1].strip()!r}") from None
    if len(numbers) != len(names) + 1 or abs(numbers[1] - vdd) > 1e-6:
        raise LogicError(f"{path}: expected {len(names) + 1} numbers at {vdd} V: {lines[1].strip()!r}")
    pins = list(cell.outputs)
    outputs = numbers[2:]
    measured = [dict(zip(pins, outputs[i * len(pins):(i + 1) * len(pins)])) for i in range(len(rows))]
    return levels(cell, measured, numbers[1])


def report(cell, table, corner, source="the extracted netlist"):
    lines = [f"{cell.name} at {corner}: DC levels of {source}"]
    for vector, expected, got, volts in table:
        inputs = " ".join(f"{k}={v}" for k, v in vector.items())
        outs = " ".join(f"{pin}={'-' if got[pin] is None else got[pin]} ({volts[pin]:.4f} V)" for pin in got)
        flag = "" if got == expected else "  differs from the function table"
        lines.append(f"  {inputs}: {outs}{flag}")
    if cells.weights_of(cell) and not mismatches(table):
        by_vector = {tuple(v.values()): got for v, _, got, _ in table}
        errors = cells.adder_errors(cell, lambda vector: by_vector[tuple(vector.values())])
        listed = "; ".join(" ".join(f"{k}={v}" for k, v in vector.items()) + f" (distance {d})"
                           for vector, _, _, d in errors) or "none"
        kind = "adder" if cells.weights_of(cell) == cells.ADDER_WEIGHTS else "compressor"
        lines.append(f"  {kind} errors against the exact count of ones: {listed}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m detrak.dclogic", description="DC logic levels of a cell over its truth table")
    parser.add_argument("cell")
    parser.add_argument("--corner", default=TYPICAL)
    parser.add_argument("--netlist")
    parser.add_argument("--dir")
    args = parser.parse_args(argv)
    try:
        cell = vmin.logic_cell(args.cell)
        table = run(args.cell, args.corner, args.netlist, args.dir)
    except (LogicError, vmin.VminError) as err:
        print(f"dclogic {args.cell}: {err}", file=sys.stderr)
        return 1
    print(report(cell, table, args.corner, args.netlist or "the extracted netlist"))
    bad = mismatches(table)
    if bad:
        print(f"dclogic {args.cell}: {len(bad)} vectors differ from the function table", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
