"""NLDM characterisation: python -m detrak.characterise [--out build/lib] [--corner NAME] CELL ..."""

import argparse
import itertools
import math
import re
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import cells, lef, liberty, spice

GENERATOR = "python -m detrak.characterise"
COPIES = 7
DELAY = 0.5
SLEW = (0.2, 0.8)
SETTLED = 0.02
STEPS = 50
# Leakage at ss and -40 C is about 1 fW a state, and ngspice's default gmin of 1e-12 S
# across every junction carries thousands of times that. When the value was chosen, a
# tenfold lower gmin than 1e-19 moved no state of INV_1 or HA_1 by more than 0.4%, where
# 1e-17 still moved one by 11%; on the routed layouts the leakage test now finds 3.3%
# (HA_1 with A=1 B=0 at ss, 0.996 to 0.963 fW). The current tolerance abstol of 1e-13
# gave the same leakage to four digits as 1e-15 and 1e-18. signoff gets both values
# through [spice] options.
GMIN = 1e-19
ABSTOL = 1e-13
# Keep trtol and chgtol this tight, because they and not STEPS set the time steps of an
# edge. On APX42_1 ngspice's default trtol of 7 moved a slew by 62% and an energy by 11%,
# trtol 0.3 still moved a slew by 0.75%, and the default chgtol of 1e-14 moved one by 7.9%.
# Trapezoidal integration moved energies tenfold.
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"
POWER = ("VPWR", "VPB")
GROUND = ("VGND", "VNB")
NS, FF = 1e-9, 1e-15


class CharacteriseError(Exception):
    pass


@dataclass(frozen=True)
class Index:
    slews: tuple      # seconds, 20-80% time of the input ramp
    loads: tuple      # farads, one copy of the cell each
    settle: float     # seconds after the ramp given to the slowest output
    step: float = math.inf     # longest time step of any run

    def ramp(self, row):
        return self.slews[row] / (SLEW[1] - SLEW[0])

    @property
    def start(self):
        return self.settle / 100

    def window(self, row):
        return self.start + self.ramp(row) + self.settle

    def longest_step(self, row):
        return min(self.window(row) / STEPS, self.step)


# ss at -40 C is about 85 times slower than tt at 25 C, so the slews scale by that much
LOADS = tuple(value * FF for value in (1, 2, 4, 8, 16, 32, 64))
# The settle windows are long for APX42_1, whose supply current and SUM output end slowly.
# At half the window one of its energies moved by 21%, and at a quarter SUM ended short of its rail.
INDEX = {
    "tt_025C_0v60": Index(tuple(value * NS for value in (1, 2.5, 6, 15, 35, 80, 180)), LOADS, 1500 * NS),
    "ss_n40C_0v60": Index(tuple(value * NS for value in (80, 200, 500, 1200, 3000, 7000, 15000)), LOADS, 120000 * NS),
}


# The Schmitt inverter conditions slow input edges, so its tables run on to 25 us at tt
# (the library's stop at 180 ns), with the same factor to ss.
SLOW_EDGES = {
    "detrak__stinv_1": {
        "tt_025C_0v60": (1, 6, 35, 180, 1000, 5000, 25000),
        "ss_n40C_0v60": (80, 500, 3000, 15000, 80000, 400000, 2000000),
    },
}


# A drive of four carries four times the load of INV_1 to the same output edge, so INV_4's
# loads run from 4 to 256 fF and BUF_2's from 2 to 128 fF. Each output stage's current
# grows as its load does, so the settle windows stay the library's.
DRIVES = {"detrak__inv_4": 4, "detrak__buf_2": 2}


def index_of(corner, cell_name=None):
    if corner.name not in INDEX:
        raise CharacteriseError(f"no index ranges for corner {corner.name}")
    index = INDEX[corner.name]
    if cell_name in DRIVES:
        index = Index(index.slews, tuple(load * DRIVES[cell_name] for load in index.loads), index.settle)
    if cell_name not in SLOW_EDGES:
        return index
    slews = SLOW_EDGES[cell_name].get(corner.name)
    if slews is None:
        raise CharacteriseError(f"no slow-edge slews of {cell_name} for corner {corner.name}")
    # A ramp longer than the library's lengthens the window but keeps the longest step of
    # the library's slowest ramp, because STINV_1 nears its switching point slowly: in steps
    # of a fiftieth of its 3.45 ms window at ss (69 us) its output edges come out 7% long.
    step = index.longest_step(len(index.slews) - 1)
    return Index(tuple(value * NS for value in slews), index.loads, index.settle, step)


# cases

@dataclass(frozen=True)
class Case:
    pin: str
    edge: int            # level of the pin after its ramp
    before: tuple        # ((input, level), ...) in input order
    switching: tuple     # ((output, edge), ...)

    def __str__(self):
        side = " ".join(f"{pin}={level}" for pin, level in self.before if pin != self.pin)
        return f"{self.pin} {'rise' if self.edge else 'fall'}" + (f" with {side}" if side else "")


def cases(cell):
    """Every change of one input that switches an output."""
    found = []
    for pin in cell.inputs:
        others = [other for other in cell.inputs if other != pin]
        for bits in itertools.product((0, 1), repeat=len(others)):
            side = dict(zip(others, bits))
            for edge in (1, 0):
                before = side | {pin: 1 - edge}
                old, new = cell.evaluate(before), cell.evaluate(side | {pin: edge})
                switching = tuple((output, new[output]) for output in cell.outputs if old[output] != new[output])
                if switching:
                    found.append(Case(pin, edge, tuple((name, before[name]) for name in cell.inputs), switching))
    silent = [pin for pin in cell.inputs if not any(case.pin == pin for case in found)]
    if silent:
        raise CharacteriseError(f"{cell.name}: input {', '.join(silent)} switches no output")
    return found


def states(cell):
    return [dict(zip(cell.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(cell.inputs))]


def when(vector):
    return "&".join(pin if level else f"!{pin}" for pin, level in vector.items())


# waveforms

def crossings(times, volts, level, rising):
    found = []
    for k in range(len(times) - 1):
        low, high = volts[k] - level, volts[k + 1] - level
        if (rising and low < 0 <= high) or (not rising and low > 0 >= high):
            found.append(times[k] + (times[k + 1] - times[k]) * low / (low - high))
    return found


def output_edge(times, volts, vdd, edge):
    """(time at the delay threshold, 20-80% slew) of the last output edge in its direction."""
    final = volts[-1]
    if (edge and final < (1 - SETTLED) * vdd) or (not edge and final > SETTLED * vdd):
        raise CharacteriseError(f"output ends at {final:.4g} V, short of its rail")
    marks = {}
    for share in (DELAY, *SLEW):
        found = crossings(times, volts, share * vdd, edge)
        if not found:
            raise CharacteriseError(f"output never crosses {share:.0%} of the supply")
        marks[share] = found[-1]
    return marks[DELAY], abs(marks[SLEW[1]] - marks[SLEW[0]])


def charge(times, amperes, start=0.0):
    """Charge through a source from start to the end, less the current it still carries at the end."""
    if len(times) < 2 or len(amperes) != len(times):
        raise CharacteriseError("a waveform needs two or more points and one value each")
    standing, total = amperes[-1], 0.0
    for k in range(len(times) - 1):
        t0, t1, a0, a1 = times[k], times[k + 1], amperes[k], amperes[k + 1]
        if t1 <= start:
            continue
        if t0 < start:
            a0 += (a1 - a0) * (start - t0) / (t1 - t0)
            t0 = start
        total += ((a0 + a1) / 2 - standing) * (t1 - t0)
    return total


# table reduction

def _shape(tables):
    if not tables:
        raise CharacteriseError("no side state to reduce")
    shape = [len(values) for values in tables[0]]
    if any([len(values) for values in table] != shape for table in tables):
        raise CharacteriseError("side-state tables differ in shape")
    return shape


def slowest(tables):
    """Entry by entry the largest of several tables of the same shape."""
    shape = _shape(tables)
    return [[max(table[r][k] for table in tables) for k in range(count)] for r, count in enumerate(shape)]


def mean(tables):
    shape = _shape(tables)
    return [[sum(table[r][k] for table in tables) / len(tables) for k in range(count)] for r, count in enumerate(shape)]


# bench

@dataclass
class Bench:
    cell: cells.Cell
    tag: str
    netlist: Path
    ports: tuple
    cases: list

    def node(self, copy, port):
        if port in GROUND:
            return f"{self.tag}k{copy}_gnd"
        if port in POWER:
            return f"{self.tag}k{copy}_vdd"
        return f"{self.tag}k{copy}_{port.lower()}"

    def driver(self, pin):
        return f"{self.tag}_{pin.lower()}"

    def source(self, pin):
        return f"v{self.tag}_{pin.lower()}"

    def ammeter(self, copy, pin):
        return f"vq_{self.tag}k{copy}_{pin.lower()}"

    def supply(self, copy):
        return f"vs_{self.tag}k{copy}"

    def ground(self, copy):
        return f"vg_{self.tag}k{copy}"

    def load(self, copy, pin):
        return f"cl_{self.tag}k{copy}_{pin.lower()}"

    def probe(self, what, copy, pin):
        if what == "output":
            return f"v({self.node(copy, pin)})"
        if what == "supply":
            return f"i({self.supply(copy)})"
        return f"i({self.ammeter(copy, pin)})"


def subckt_ports(path, name):
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == name:
            return tuple(words[2:])
    raise CharacteriseError(f"{path}: no .subckt {name}")


def prepare(cell_list, extracted, only=None):
    """Benches of the logic cells; only keeps the cases whose (pin, edge) it lists."""
    found = []
    for cell in cell_list:
        if cell.kind != "logic":
            continue
        path = Path(extracted) / f"{cell.name}.spice"
        if not path.is_file():
            raise CharacteriseError(f"no extracted netlist {path}; run signoff extract first")
        ports = subckt_ports(path, cell.name)
        if sorted(ports) != sorted(cell.ports):
            raise CharacteriseError(f"{path}: ports {' '.join(ports)} differ from the function table's {' '.join(cell.ports)}")
        unknown = [port for port in cell.supplies if port not in POWER + GROUND]
        if unknown:
            raise CharacteriseError(f"{cell.name}: supply {', '.join(unknown)} has no rail in the bench")
        kept = [case for case in cases(cell) if only is None or (case.pin, case.edge) in only]
        found.append(Bench(cell, f"c{len(found)}", path, ports, kept))
    return found


@dataclass
class Transient:
    bench: Bench
    case: Case
    row: int
    start: float       # the input ramp leaves its rail
    window: float
    probes: list       # (what, copy, output or pin), in wrdata column order


def schedule(bench, index, rows, chosen=None):
    found = []
    for row in rows:
        for case in (bench.cases if chosen is None else chosen):
            probes = []
            for copy in range(COPIES):
                probes += [("output", copy, output) for output, _ in case.switching]
                probes.append(("supply", copy, None))
            probes.append(("input", 0, case.pin))
            found.append(Transient(bench, case, row, index.start, index.window(row), probes))
    return found


def pwl(points):
    return "[ " + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + " ]"


def bench_deck(corner, bench):
    """The circuit of one cell: seven copies, one a load, fed by one source an input."""
    lines = [f"* {bench.cell.name} at {corner.name}", spice.expanded_header(corner).rstrip("\n"),
             f'.include "{bench.netlist.resolve()}"']
    lines += [f"{bench.source(pin)} {bench.driver(pin)} 0 pwl(0 0 1 0)" for pin in bench.cell.inputs]
    for copy in range(COPIES):
        lines.append(f"{bench.supply(copy)} {bench.node(copy, 'VPWR')} 0 {corner.vdd:g}")
        lines.append(f"{bench.ground(copy)} {bench.node(copy, 'VGND')} 0 0")
        lines += [f"{bench.ammeter(copy, pin)} {bench.driver(pin)} {bench.node(copy, pin)} 0" for pin in bench.cell.inputs]
        lines.append(f"x{bench.tag}k{copy} {' '.join(bench.node(copy, port) for port in bench.ports)} {bench.cell.name}")
        lines += [f"{bench.load(copy, output)} {bench.node(copy, output)} 0 1f" for output in bench.cell.outputs]
    lines += [f".option {OPTIONS} gmin={GMIN:g} abstol={ABSTOL:g}", ".end"]
    return "\n".join(lines) + "\n"


# session commands

def load_commands(bench, index):
    lines = [f"source {bench.tag}.sp"]
    for copy in range(COPIES):
        lines += [f"alter {bench.load(copy, output)} = {index.loads[copy]:.9g}" for output in bench.cell.outputs]
    return lines


def run_commands(run, number, index, vdd):
    bench, lines = run.bench, []
    for pin, level in run.case.before:
        before = level * vdd
        points = [(0, before), (1, before)]
        if pin == run.case.pin:
            after = run.case.edge * vdd
            points = [(0, before), (run.start, before), (run.start + index.ramp(run.row), after), (1, after)]
        lines.append(f"alter @{bench.source(pin)}[pwl] = {pwl(points)}")
    longest = index.longest_step(run.row)
    probes = " ".join(bench.probe(what, copy, pin) for what, copy, pin in run.probes)
    return lines + [f"tran {longest / 10:.6g} {run.window:.9g} 0 {longest:.6g}",
                    f"wrdata tran{number}.txt {probes}", "destroy all"]


def leakage_commands(bench, vdd):
    # The power is what the sources deliver: vdd times the supply current and each input's
    # level times its current. At ss and -40 C the source currents do not sum to zero
    # (PA2_1 with X=Y=CIN=0: 0.47 fA of 2.3 fA, at any tolerance tried), so the ground
    # branch alone reads low; the sign-off's arcs check also counts all sources.
    # The balance is vdd times the current that the sources' currents leave unaccounted;
    # a leakage no larger than it is the solver's rounding (see leakage_of).
    lines = []
    for state, vector in enumerate(states(bench.cell)):
        lines += [f"alter @{bench.source(pin)}[pwl] = {pwl([(0, level * vdd), (1, level * vdd)])}"
                  for pin, level in vector.items()]
        terms = [f"-{vdd:g}*i({bench.supply(0)})"]
        terms += [f"v({bench.driver(pin)})*i({bench.ammeter(0, pin)})" for pin in bench.cell.inputs]
        currents = [f"-i({bench.supply(0)})", f"-i({bench.ground(0)})"]
        currents += [f"i({bench.ammeter(0, pin)})" for pin in bench.cell.inputs]
        name, balance = f"leak_{bench.tag}_s{state}", f"bal_{bench.tag}_s{state}"
        lines += ["op", f"let {name} = {' + '.join(terms)}", f"let {balance} = {vdd:g}*({' + '.join(currents)})",
                  f"print {name} {balance}", "destroy all"]
    return lines


# measurement

@dataclass
class Measure:
    delays: dict       # output -> seconds per copy
    slews: dict        # output -> seconds per copy
    energy: list       # joules per copy from the supply, less CV2/2 of the load of every switching output
    charge: float      # coulombs into the ramped pin of copy 0


def measure(run, columns, vdd, index):
    """Measure of one transient from its columns, time first."""
    if len(columns) != len(run.probes) + 1:
        raise CharacteriseError(f"{len(columns) - 1} columns for {len(run.probes)} probes")
    times = columns[0]
    if times[-1] < run.window * 0.9999:
        raise CharacteriseError(f"the transient stops at {times[-1]:.4g} s of {run.window:.4g} s")
    middle = run.start + index.ramp(run.row) * DELAY
    found = Measure({}, {}, [math.nan] * COPIES, math.nan)
    for (what, copy, pin), values in zip(run.probes, columns[1:]):
        if what == "output":
            try:
                crossing, slew = output_edge(times, values, vdd, dict(run.case.switching)[pin])
            except CharacteriseError as error:
                where = f"slew {index.slews[run.row]:.4g} s, load {index.loads[copy]:.4g} F"
                raise CharacteriseError(f"{run.bench.cell.name} {run.case} at {where}, {pin}: {error}") from None
            found.delays.setdefault(pin, [math.nan] * COPIES)[copy] = crossing - middle
            found.slews.setdefault(pin, [math.nan] * COPIES)[copy] = slew
        elif what == "supply":
            loads = len(run.case.switching) * index.loads[copy] * vdd ** 2 / 2
            found.energy[copy] = -vdd * charge(times, values, run.start) - loads
        else:
            found.charge = charge(times, values)
    numbers = [found.charge, *found.energy] + [value for table in (found.delays, found.slews)
                                              for values in table.values() for value in values]
    if not all(math.isfinite(value) for value in numbers):
        raise CharacteriseError(f"{run.bench.cell.name} {run.case}: a measure is missing")
    return found


def leakage_of(text, benches):
    """{cell name: [(when, watts)]} from the printed operating points."""
    # A cell without inputs (TIE_1) has no device with a voltage across its channel and no
    # biased junction, and its sources deliver a few aW of either sign with nothing flowing
    # to ground, so a figure within its balance is written as 0. Every cell with inputs
    # has an off device with vdd across it, so such a figure of it is unresolved and fails,
    # as does any figure below zero beyond its balance.
    values = spice.values(text)
    found = {}
    for bench in benches:
        found[bench.cell.name] = []
        for number, vector in enumerate(states(bench.cell)):
            key, balance = f"leak_{bench.tag}_s{number}", f"bal_{bench.tag}_s{number}"
            if not all(name in values and math.isfinite(values[name]) for name in (key, balance)):
                raise CharacteriseError(f"{bench.cell.name}: no leakage printed for {when(vector)}")
            watts = values[key]
            if abs(watts) <= abs(values[balance]):
                if bench.cell.inputs:
                    raise CharacteriseError(f"{bench.cell.name}: leakage {watts:.4g} W for {when(vector)} lies "
                                            f"within the sources' balance of {values[balance]:.4g} W")
                watts = 0.0
            elif watts < 0:
                raise CharacteriseError(f"{bench.cell.name}: leakage {watts:.4g} W below zero for {when(vector)}, "
                                        f"beyond the sources' balance of {values[balance]:.4g} W")
            found[bench.cell.name].append((when(vector), watts))
    return found


# screening

def screening_rows(index):
    """The middle and the longest slew."""
    last = len(index.slews) - 1
    return sorted({last // 2, last})


def side_groups(cases_run):
    """Side states of each input edge, output and output edge."""
    found = {}
    for case in cases_run:
        for output, edge in case.switching:
            found.setdefault((case.pin, case.edge, output, edge), []).append(case)
    return found


def slowest_side_states(name, cases_run, measures, rows):
    """The side states that have the largest delay or the largest slew of their group at some
    load of the rows."""
    chosen = set()
    for (_, _, output, _), members in side_groups(cases_run).items():
        for row in rows:
            missing = [case for case in members if (name, case, row) not in measures]
            if missing:
                raise CharacteriseError(f"{name}: {missing[0]} was not screened at row {row}")
            for kind in ("delays", "slews"):
                for copy in range(COPIES):
                    chosen.add(max(members, key=lambda case: getattr(measures[name, case, row], kind)[output][copy]))
    return [case for case in cases_run if case in chosen]


@dataclass
class Session:
    measures: dict = field(default_factory=dict)    # (cell name, case, row) -> Measure
    leakage: dict = field(default_factory=dict)     # cell name -> [(when, watts)]
    full: dict = field(default_factory=dict)        # cell name -> cases run at every row
    cells: dict = field(default_factory=dict)       # cell name -> (screening runs, table runs, seconds)
    elapsed: float = 0.0                            # seconds from the decks to the last cell

    @property
    def screening(self):
        return sum(screening for screening, _, _ in self.cells.values())

    @property
    def table(self):
        return sum(table for _, table, _ in self.cells.values())

    @property
    def transients(self):
        return self.screening + self.table

    @property
    def seconds(self):
        return sum(seconds for _, _, seconds in self.cells.values())


def _transients(ngspice, runs, folder, corner, first):
    """Measures of the runs, sent as one batch; transient files are numbered from first."""
    if not runs:
        return {}
    index = {run.bench.cell.name: index_of(corner, run.bench.cell.name) for run in runs}
    commands = []
    for number, run in enumerate(runs, first):
        commands += run_commands(run, number, index[run.bench.cell.name], corner.vdd)
    try:
        ngspice.send(commands)
    except spice.SpiceError as error:
        # the transients echoed before the first error message tell which run failed
        printed = error.text[:error.first] if error.text else ""
        done = len(re.findall(r"-> tran ", printed))
        if not 0 < done <= len(runs):
            raise CharacteriseError(str(error)) from None
        raise CharacteriseError(f"{described(runs[done - 1], index)}: {error}") from None
    found = {}
    for number, run in enumerate(runs, first):
        path = Path(folder) / f"tran{number}.txt"
        try:
            columns = spice.columns(path, len(run.probes) + 1)
        except spice.SpiceError as error:
            raise CharacteriseError(f"{described(run, index)}: {error}") from None
        found[run.bench.cell.name, run.case, run.row] = measure(run, columns, corner.vdd, index[run.bench.cell.name])
        path.unlink()
    return found


def described(run, index):
    slews = index[run.bench.cell.name].slews
    return f"{run.bench.cell.name} {run.case} at slew {slews[run.row]:.4g} s"


def simulate(benches, corner, folder, rows=None, leakage=True, screen=True):
    """One ngspice session for the benches at one corner, a circuit each.

    With rows, every side state is run at those rows only; else the side states are
    screened, or with screen False run at every row.
    """
    session = Session()
    if not benches:
        return session
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("tran*.txt"):
        stale.unlink()
    for bench in benches:
        (folder / f"{bench.tag}.sp").write_text(bench_deck(corner, bench))
    number, started = 0, time.monotonic()
    with spice.Pipe(folder, "session") as ngspice:
        ngspice.send(["set wr_singlescale", "set wr_vecnames"])
        for bench in benches:
            begun = time.monotonic()
            name, index = bench.cell.name, index_of(corner, bench.cell.name)
            every = list(range(len(index.slews)))
            first = list(rows) if rows is not None else screening_rows(index) if screen else every
            ngspice.send(load_commands(bench, index))

            runs = schedule(bench, index, first)
            session.measures |= _transients(ngspice, runs, folder, corner, number)
            number += len(runs)
            chosen, rest = bench.cases, []
            if rows is None and screen:
                chosen = slowest_side_states(name, bench.cases, session.measures, first)
                rest = schedule(bench, index, [row for row in every if row not in first], chosen)
                session.measures |= _transients(ngspice, rest, folder, corner, number)
                number += len(rest)
            session.full[name] = list(chosen)
            screening, table = (len(runs), len(rest)) if rows is None and screen else (0, len(runs))

            if leakage:
                session.leakage |= leakage_of(ngspice.send(leakage_commands(bench, corner.vdd)), [bench])
            ngspice.send(["remcirc"])
            session.cells[name] = (screening, table, time.monotonic() - begun)
    session.elapsed = time.monotonic() - started
    return session


# tables

def same_sense(case, output, sense):
    """Whether the case moves the output as the sense says; any sense when it is None."""
    if sense is None:
        return True
    edge = dict(case.switching)[output]
    return (case.edge == edge) == (sense == "positive_unate")


def arc_tables(cell, cases_run, session, output, pin, rows, sense=None):
    """Delay, slew and energy tables of one arc over the rows; delays and slews of the slowest side state.

    With a sense, only the side states in which the arc has that sense are taken.
    """
    name = cell.name
    tables, energy = {}, {}
    for edge, word in ((1, "rise"), (0, "fall")):
        chosen = [case for case in cases_run if case.pin == pin and (output, edge) in case.switching
                  and same_sense(case, output, sense)]
        if not chosen:
            raise CharacteriseError(f"{name}: no change of {pin} makes {output} {word}"
                                    + (f" as {sense}" if sense else ""))
        missing = [(case, row) for case in chosen for row in rows if (name, case, row) not in session.measures]
        if missing:
            raise CharacteriseError(f"{name}: {missing[0][0]} was not simulated at row {missing[0][1]}")
        runs = [[session.measures[name, case, row] for row in rows] for case in chosen]
        tables[f"cell_{word}"] = slowest([[entry.delays[output] for entry in run] for run in runs])
        tables[f"{word}_transition"] = slowest([[entry.slews[output] for entry in run] for run in runs])
        energy[f"{word}_power"] = mean([[[joules / len(case.switching) for joules in entry.energy] for entry in run]
                                        for case, run in zip(chosen, runs)])
    return tables, energy


def pin_capacitance(cell, cases_run, session, pin, row, vdd):
    """(rise, fall) farads, the mean charge over swing of every change of the pin at one row."""
    found = []
    for edge, word in ((1, "rise"), (0, "fall")):
        charges = [abs(session.measures[cell.name, case, row].charge) for case in cases_run
                   if case.pin == pin and case.edge == edge and (cell.name, case, row) in session.measures]
        if not charges:
            raise CharacteriseError(f"{cell.name}: no {word} of {pin} was simulated at row {row}")
        found.append(sum(charges) / len(charges) / vdd)
    return tuple(found)


def area(name, folders=("build/lef", "lef")):
    for folder in folders:
        path = spice.ROOT / folder / f"{name}.lef"
        if path.is_file():
            macro = lef.parse(path.read_text(), str(path)).get(name)
            if not macro or not macro["size"]:
                raise CharacteriseError(f"{path}: no SIZE for {name}")
            width, height = macro["size"]
            return width * height
    raise CharacteriseError(f"no LEF view of {name} in {' or '.join(folders)}")


def side_states(cases_run, output, pin, sense=None):
    """{'rise': [...], 'fall': [...]}: the side inputs of the cases behind each table of an arc."""
    found = {}
    for edge, word in ((1, "rise"), (0, "fall")):
        found[word] = [" ".join(f"{name}={level}" for name, level in case.before if name != pin)
                       for case in cases_run if case.pin == pin and (output, edge) in case.switching
                       and same_sense(case, output, sense)]
    return found


def view(cell, cases_run, session, corner, index, area_um2):
    """Liberty view from the side states in cases_run, each run at every row."""
    if cell.kind != "logic":
        return liberty.View(cell.name, area_um2, cell.supplies)
    rows = list(range(len(index.slews)))
    result = liberty.View(cell.name, area_um2, cell.supplies, slews=index.slews, loads=index.loads, outputs={
        pin: cells.render(expression, "liberty") for pin, expression in cell.outputs.items()})
    for pin in cell.inputs:
        result.inputs[pin] = pin_capacitance(cell, cases_run, session, pin, rows[0], corner.vdd)
    for output in cell.outputs:
        for pin in cell.inputs:
            sense = cells.unate(cell, output, pin)
            if sense is None:
                continue
            tables, energy = arc_tables(cell, cases_run, session, output, pin, rows)
            result.power.append(liberty.Power(output, pin, energy))
            if sense != "non_unate":
                result.timing.append(liberty.Timing(output, pin, sense, tables, side_states(cases_run, output, pin)))
                continue
            # one group a sense, each from its slowest side state, as the kit writes an XOR
            for one in ("positive_unate", "negative_unate"):
                tables, _ = arc_tables(cell, cases_run, session, output, pin, rows, one)
                result.timing.append(liberty.Timing(output, pin, one, tables,
                                                    side_states(cases_run, output, pin, one)))
    result.leakage = list(session.leakage.get(cell.name, []))
    if not result.leakage:
        raise CharacteriseError(f"{cell.name}: no leakage was simulated")
    return result


def characterise(names, corner_name, out="build/lib", work="build/characterise", extracted="build/extracted",
                 screen=True):
    """Write out/detrak__CORNER.lib; returns (path, session)."""
    corner = spice.corner(corner_name)
    index = index_of(corner)
    cell_list = [cells.get(name) for name in names]
    benches = prepare(cell_list, spice.ROOT / extracted)
    session = simulate(benches, corner, spice.ROOT / work / corner.name, screen=screen)
    views = [view(cell, session.full.get(cell.name, []), session, corner, index_of(corner, cell.name),
                  area(cell.name)) for cell in cell_list]
    path = spice.ROOT / out / f"detrak__{corner.name}.lib"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(liberty.write(corner, index.slews, index.loads, views, screen))
    return path, session


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("cells", nargs="+")
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--corner", action="append", default=None)
    parser.add_argument("--work", default="build/characterise")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--every-side-state", dest="screen", action="store_false",
                        help="run every side state at every slew, without screening")
    args = parser.parse_args(argv)
    try:
        for name in args.corner or [corner.name for corner in spice.corners()]:
            path, session = characterise(args.cells, name, args.out, args.work, args.extracted, args.screen)
            shown = path.relative_to(spice.ROOT) if path.is_relative_to(spice.ROOT) else path
            print(f"{name}: {session.screening} screening and {session.table} table runs in "
                  f"{session.elapsed:.1f} s ({session.seconds:.1f} s in the cells' runs), wrote {shown}")
            for cell_name, (screening, table, seconds) in session.cells.items():
                print(f"{name} {cell_name}: {screening} screening and {table} table runs, {seconds:.1f} s")
    except (CharacteriseError, spice.SpiceError, liberty.LibertyError, KeyError, ValueError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
