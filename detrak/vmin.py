"""Lowest working supply of a logic cell.

One copy of the cell is placed for every input vector, with each input tied to the
supply or to ground, so a single DC sweep of the supply from the corner's vdd down to
10 mV covers the whole truth table. A step passes when every output of every copy is
within 10% of its rail (a 1 above 0.9 x supply, a 0 below 0.1 x supply). The steps are
walked from vdd down and the walk stops at the first failing step, so vmin is the last
passing step above it, and a step that passes again lower down is never reported. A
cell that fails at vdd itself has no vmin and the bench exits non-zero without a
figure. If every step down to 10 mV passes, that lowest step is reported.

ngspice runs the sweep one step at a time and stops it after the first step at which an
output leaves its band, because the steps below it decide nothing and at ss_n40C_0v60 can
take most of the run in gmin and source stepping. Each step is still solved from the one
before it, so the steps that are run give the same levels as the whole sweep.

Under the sign-off the corner comes from SIGNOFF_VDD, SIGNOFF_HEADER and
SIGNOFF_NETLIST; by hand it comes from --corner with detrak.spice.header() and
build/extracted/CELL.spice.
"""

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import cells, spice

STEP = 0.01
HIGH = 0.9
LOW = 0.1
DATA = "vmin.dat"
HIGH_SUPPLIES = ("VPWR", "VPB")
LOW_SUPPLIES = ("VGND", "VNB")


class VminError(Exception):
    pass


Setup = spice.Setup


@dataclass(frozen=True)
class Step:
    supply: float
    failures: tuple      # (vector, pin, expected, volts)

    @property
    def passed(self):
        return not self.failures


# decision

def holds(expected, volts, supply):
    if not (math.isfinite(volts) and math.isfinite(supply)) or supply <= 0:
        raise VminError(f"no usable level: {volts} V at a supply of {supply} V")
    if expected == 1:
        return volts > HIGH * supply
    if expected == 0:
        return volts < LOW * supply
    raise VminError(f"expected level {expected!r} is not 0 or 1")


def judge(supply, rows, measured):
    """Failures at one supply; rows from truth_table(), measured[i][pin] in volts."""
    if len(measured) != len(rows):
        raise VminError(f"{len(measured)} measured vectors for {len(rows)} rows of the truth table")
    failures = []
    for (vector, outputs), levels in zip(rows, measured):
        for pin, expected in outputs.items():
            if pin not in levels:
                raise VminError(f"no level for output {pin}")
            if not holds(expected, levels[pin], supply):
                failures.append((dict(vector), pin, expected, levels[pin]))
    return Step(supply, tuple(failures))


def decide(steps):
    """Last passing supply, walking down from vdd and stopping at the first failure."""
    if not steps:
        raise VminError("no supply steps")
    for upper, lower in zip(steps, steps[1:]):
        if lower.supply >= upper.supply:
            raise VminError(f"steps do not descend: {upper.supply} then {lower.supply}")
    if not steps[0].passed:
        raise VminError(f"fails at vdd = {steps[0].supply:g} V: {describe(steps[0])}")
    last = steps[0]
    for step in steps[1:]:
        if not step.passed:
            break
        last = step
    return last.supply


def describe(step):
    if step.passed:
        return "all outputs within 10% of their rails"
    parts = []
    for vector, pin, expected, volts in step.failures[:4]:
        inputs = " ".join(f"{name}={bit}" for name, bit in vector.items()) or "no inputs"
        parts.append(f"{pin} at {volts:.4f} V for {inputs}, expected {expected}")
    more = len(step.failures) - 4
    return "; ".join(parts) + (f"; {more} more" if more > 0 else "")


# grid and deck

def grid(vdd):
    if not math.isfinite(vdd) or vdd <= 0:
        raise VminError(f"vdd {vdd} V is not a positive supply")
    count = int(math.floor(vdd / STEP + 1e-6)) + 1
    values = [round(vdd - k * STEP, 6) for k in range(count)]
    return [v for v in values if v > 1e-9]


def logic_cell(name):
    try:
        cell = cells.get(name)
    except KeyError as err:
        raise VminError(str(err).strip("'\"")) from None
    if cell.kind != "logic" or not cell.outputs:
        raise VminError(f"{name} is a {cell.kind} cell with no logic outputs")
    return cell


def subckt_ports(text, name):
    try:
        return spice.subckt_ports(text, name)
    except spice.SpiceError as err:
        raise VminError(str(err)) from None


def connections(cell, ports, index, vector):
    nets = {}
    for pin in cell.inputs:
        nets[pin] = "vpwr" if vector[pin] else "0"
    for pin in cell.outputs:
        nets[pin] = f"o{index}_{pin.lower()}"
    for pin in cell.supplies:
        if pin in HIGH_SUPPLIES:
            nets[pin] = "vpwr"
        elif pin in LOW_SUPPLIES:
            nets[pin] = "0"
        else:
            raise VminError(f"supply pin {pin} of {cell.name} has no rail")
    unknown = [p for p in ports if p not in nets]
    absent = [p for p in nets if p not in ports]
    if unknown or absent:
        raise VminError(f"{cell.name}: netlist ports {' '.join(ports)} do not match the function table "
                        f"(not in the table: {' '.join(unknown) or 'none'}, "
                        f"not in the netlist: {' '.join(absent) or 'none'})")
    return [nets[p] for p in ports]


def probes(cell, rows):
    return ["v(vpwr)"] + [f"v(o{i}_{pin.lower()})" for i in range(len(rows)) for pin in cell.outputs]


def out_of_band(rows):
    """Control lines that set failing to the number of outputs out of their band at any step so far."""
    # the walk stops at the first failing step, so a failure at any step so far is one at the
    # step just run; a vector of one step is a scalar in ngspice and cannot be indexed
    lines = ["let failing = 0"]
    for index, (_, outputs) in enumerate(rows):
        for pin, expected in outputs.items():
            test = f"le ({HIGH:g} * v(vpwr))" if expected == 1 else f"ge ({LOW:g} * v(vpwr))"
            lines.append(f"let failing = failing + vecmax(v(o{index}_{pin.lower()}) {test})")
    return lines


def walk(rows, count):
    """Control lines that run the sweep step by step and stop it after the first failing step."""
    if count == 1:
        return ["run"]

    # after a step that gmin stepping solved, the pause prints "Too many iterations without
    # convergence" once in the log; the step converged and its levels are those of the whole sweep
    return ["step", f"repeat {count - 1}", *out_of_band(rows), "if failing", "break", "end", "step", "end"]


def deck(cell, setup, rows, ports, steps=None):
    steps = steps or grid(setup.vdd)
    lines = [f"* vmin of {cell.name} at {setup.corner}", setup.header.rstrip("\n"),
             f'.include "{setup.netlist}"', f"vsupply vpwr 0 {steps[0]:g}"]
    for index, (vector, _) in enumerate(rows):
        nets = connections(cell, ports, index, vector)
        lines.append(f"x{index} {' '.join(nets)} {cell.name}")
    lines += [f".dc vsupply {steps[0]:g} {steps[-1]:g} {-STEP if len(steps) > 1 else STEP:g}",
              ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=12",
              *walk(rows, len(steps)),
              f"wrdata {DATA} {' '.join(probes(cell, rows))}", "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# sweep result

def read_sweep(path, cell, rows, vdd):
    """Steps from the wrdata table: the sweep value, v(vpwr), then every output.

    A table that ends above the last step of the grid must end at a failing step.
    """
    path = Path(path)
    if not path.is_file():
        raise VminError(f"no sweep data {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise VminError(f"{path} is empty")
    names = probes(cell, rows)
    header = lines[0].split()
    if [h.lower() for h in header[1:]] != names:
        raise VminError(f"{path}: columns {header} are not v-sweep then {names}")
    expected = grid(vdd)
    if not 0 < len(lines) - 1 <= len(expected):
        raise VminError(f"{path}: {len(lines) - 1} rows for {len(expected)} supply steps")
    pins = list(cell.outputs)
    steps = []
    for number, (line, supply) in enumerate(zip(lines[1:], expected), 2):
        try:
            numbers = [float(word) for word in line.split()]
        except ValueError:
            raise VminError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if len(numbers) != len(names) + 1 or not all(math.isfinite(n) for n in numbers):
            raise VminError(f"{path}:{number}: expected {len(names) + 1} finite numbers: {line.strip()!r}")
        if abs(numbers[0] - supply) > 1e-6 or abs(numbers[1] - supply) > 1e-6:
            raise VminError(f"{path}:{number}: supply {numbers[1]} V is off the step {supply} V")
        outputs = numbers[2:]
        measured = [dict(zip(pins, outputs[i * len(pins):(i + 1) * len(pins)])) for i in range(len(rows))]
        step = judge(numbers[1], rows, measured)
        steps.append(Step(supply, step.failures))
    if len(steps) < len(expected) and steps[-1].passed:
        raise VminError(f"{path}: the sweep stops at {steps[-1].supply:g} V, where every output holds, "
                        f"above the last step {expected[-1]:g} V")
    return steps


def run(cell_name, setup):
    cell = logic_cell(cell_name)
    rows = cell.truth_table()
    if not setup.netlist.is_file():
        raise VminError(f"no netlist {setup.netlist}")
    ports = subckt_ports(setup.netlist.read_text(), cell.name)
    setup.folder.mkdir(parents=True, exist_ok=True)
    data = setup.folder / DATA
    if data.exists():
        data.unlink()
    try:
        spice.run(deck(cell, setup, rows, ports), setup.folder, "vmin")
    except spice.SpiceError as err:
        raise VminError(str(err)) from None
    steps = read_sweep(data, cell, rows, setup.vdd)
    table = [f"{s.supply:.3f} {'pass' if s.passed else 'fail'} {describe(s)}" for s in steps]
    (setup.folder / "vmin.txt").write_text("\n".join(table) + "\n")
    return steps


# set-up

def from_signoff(environ):
    try:
        return spice.signoff_setup(environ)
    except spice.SpiceError as err:
        raise VminError(str(err)) from None


def by_hand(cell_name, corner_name, folder):
    try:
        corner = spice.corner(corner_name)
        header = spice.header(corner)
    except spice.SpiceError as err:
        raise VminError(str(err)) from None
    netlist = spice.ROOT / "build" / "extracted" / f"{cell_name}.spice"
    folder = Path(folder) if folder else spice.ROOT / "build" / "vmin" / cell_name / corner.name
    return Setup(corner.name, corner.vdd, header, netlist.resolve(), folder.resolve())


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python -m detrak.vmin", description=__doc__.splitlines()[0])
    parser.add_argument("cell")
    parser.add_argument("--corner", help="corner of the limits file; default: the signoff environment")
    parser.add_argument("--dir", help="run folder; default build/vmin/CELL/CORNER")
    args = parser.parse_args(argv)
    try:
        logic_cell(args.cell)
        if args.corner:
            setup = by_hand(args.cell, args.corner, args.dir)
        elif environ.get("SIGNOFF_HEADER"):
            setup = from_signoff(environ)
        else:
            raise VminError("give --corner, or run under signoff")
        steps = run(args.cell, setup)
        vmin = decide(steps)
    except VminError as err:
        print(f"vmin {args.cell}: {err}", file=sys.stderr)
        return 1
    below = next((s for s in steps if s.supply < vmin), None)
    if below is None:
        print(f"vmin {args.cell} at {setup.corner}: every step passes down to {vmin:.3f} V", file=sys.stderr)
    else:
        print(f"vmin {args.cell} at {setup.corner}: first failing step {below.supply:.3f} V, "
              f"{describe(below)}", file=sys.stderr)
    print(f"vmin_v = {vmin:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
