"""Switching points and hysteresis of the Schmitt-trigger inverter detrak__stinv_1.

The input is swept up from 0 to vdd and down from vdd to 0 in steps of 0.5 mV, each sweep
in its own ngspice run, with the supply at vdd and the output unloaded. ngspice solves each
point of a DC sweep from the point before, so a sweep keeps the state it started in at the
rail. VT+ is the input at which Y falls through vdd/2 on the way up, and VT- the input at
which Y rises through vdd/2 on the way down, each interpolated linearly between the two
points around the crossing. A sweep must start within 10% of its rail (Y high at A = 0, low
at A = vdd), end within 10% of the other rail and cross vdd/2 exactly once, and VT+ must lie
above VT-. The bench prints vt_plus_mv, vt_minus_mv and hysteresis_mv, or no figure and a
reason with exit code 1.

A point that ngspice solves from scratch, by gmin or source stepping, can land in the other
state. Every sweep is compared with an operating point at its first input. A sweep that
restarts more often than that operating point is run again up to the last point before it
switches, and it fails if that part restarts more often than the operating point. Restarts
from the switch on are allowed, because the state the sweep followed ends there and ngspice
must find the new one. In the runs made here the down sweep restarted at its switch and the
up sweep never did. A restart that lands in the other state before the switch makes a
crossing of its own, which no count can tell from the switch, so every run is also held
against a triangular transient of 64 s a side, and fails where either point lies more than
2 mV from it.

Under the sign-off the corner comes from SIGNOFF_VDD, SIGNOFF_HEADER and SIGNOFF_NETLIST;
by hand it comes from --corner, with build/extracted/detrak__stinv_1.spice or --netlist.
--svg draws the transfer curves of the corners given.
"""

import argparse
import html
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import spice

CELL = "detrak__stinv_1"
STEP = 0.0005
RAIL = 0.1
NETS = {"A": "a", "Y": "y", "VGND": "0", "VNB": "0", "VPB": "vpwr", "VPWR": "vpwr"}
SWEEP_NAMES = ("v-sweep", "v(a)", "v(y)")
RAMP_NAMES = ("time", "v(a)", "v(y)")
RAMP = 1.0
RAMP_POINTS = 6000
# the transient that every run is held against: at ss a 1 s side still lags by 10 mV
CHECK_RAMP = 64.0
AGREE = 0.002

# ngbehavior is left out, because with hs ngspice solves hundreds of sweep points from
# scratch and both sweeps then switch at VT-
INIT = ("set ng_nomodcheck", "set num_threads=1", "set numdgt=10")

# gmin and abstol are the sign-off's, which its header also sets. At ss_n40C_0v60 ngspice's
# default gmin of 1e-12 S pulls the inner node of the n stack from 349 to 268 mV at A = 0 and
# moves VT+ from 385 to 331 mV and VT- from 228 to 283 mV. A gmin of 1e-16 to 1e-20 gives the
# same points.
OPTIONS = "gmin=1e-19 abstol=1e-13"

RESTART = re.compile(r"(?m)^Note: Starting [\w ]+ stepping")
LEVEL = re.compile(r"(?m)^v\(y\) = ([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$")


class StinvError(Exception):
    pass


Setup = spice.Setup


@dataclass(frozen=True)
class Sweep:
    direction: str       # up or down
    inputs: tuple
    outputs: tuple
    restarts: int
    start_restarts: int  # in the operating point at the first input


@dataclass(frozen=True)
class Result:
    corner: str
    vdd: float
    vt_plus: float
    vt_minus: float
    up: Sweep
    down: Sweep
    slow: tuple = ()     # VT+ and VT- of the slow triangular transient

    @property
    def hysteresis(self):
        return self.vt_plus - self.vt_minus


# grid

def grid(vdd, direction):
    if not math.isfinite(vdd) or vdd <= 0:
        raise StinvError(f"vdd {vdd} V is not a positive supply")
    count = int(math.floor(vdd / STEP + 1e-6)) + 1
    if direction == "up":
        return [round(k * STEP, 7) for k in range(count)]
    if direction == "down":
        return [round(vdd - k * STEP, 7) for k in range(count)]
    raise StinvError(f"sweep direction {direction!r} is not up or down")


# tables

def read_table(path, names):
    """Rows of a wrdata table written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise StinvError(f"no table {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise StinvError(f"{path} is empty")
    header = [word.lower() for word in lines[0].split()]
    if header != list(names):
        raise StinvError(f"{path}: columns {' '.join(header)} are not {' '.join(names)}")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        try:
            values = [float(word) for word in line.split()]
        except ValueError:
            raise StinvError(f"{path}:{number}: cannot read {line.strip()!r}") from None
        if len(values) != len(names) or not all(math.isfinite(v) for v in values):
            raise StinvError(f"{path}:{number}: expected {len(names)} finite numbers: {line.strip()!r}")
        rows.append(values)
    return rows


def read_sweep(path, direction, vdd, count=None):
    """Input and output of a sweep, with the input checked against its grid."""
    expected = grid(vdd, direction)[:count]
    rows = read_table(path, SWEEP_NAMES)
    if len(rows) != len(expected):
        raise StinvError(f"{path}: {len(rows)} rows for {len(expected)} input steps")
    for number, (row, level) in enumerate(zip(rows, expected), 2):
        if abs(row[0] - level) > 1e-6 or abs(row[1] - level) > 1e-6:
            raise StinvError(f"{path}:{number}: input {row[1]} V is off the step {level} V")
    return tuple(row[1] for row in rows), tuple(row[2] for row in rows)


def read_ramp(path, ramp):
    rows = read_table(path, RAMP_NAMES)
    times = [row[0] for row in rows]
    if len(rows) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise StinvError(f"{path}: time does not run forward over two or more points")
    if abs(times[0]) > 1e-12 or abs(times[-1] - 2 * ramp) > 1e-6 * ramp:
        raise StinvError(f"{path}: the table runs from {times[0]:g} s to {times[-1]:g} s, not 0 to {2 * ramp:g} s")
    return times, [row[1] for row in rows], [row[2] for row in rows]


# decision

def crossings(inputs, outputs, level):
    """(index, input) of every pass of the output through level, the input interpolated linearly."""
    found = []
    for index in range(len(outputs) - 1):
        before, after = outputs[index], outputs[index + 1]
        if (before > level) != (after > level):
            fraction = (level - before) / (after - before)
            found.append((index, inputs[index] + fraction * (inputs[index + 1] - inputs[index])))
    return found


def near_rail(volts, high, vdd):
    return volts > (1 - RAIL) * vdd if high else volts < RAIL * vdd


def switching_point(direction, inputs, outputs, vdd):
    """VT+ of an up sweep or VT- of a down sweep, in volts."""
    if len(inputs) != len(outputs) or len(inputs) < 2:
        raise StinvError(f"the {direction} sweep has {len(inputs)} inputs and {len(outputs)} outputs")
    found = crossings(inputs, outputs, vdd / 2)
    if not found:
        raise StinvError(f"Y never crosses vdd/2 on the {direction} sweep "
                         f"(from {outputs[0]:.4f} V to {outputs[-1]:.4f} V)")
    if len(found) > 1:
        places = ", ".join(f"{1000 * volts:.2f} mV" for _, volts in found[:6])
        raise StinvError(f"Y crosses vdd/2 {len(found)} times on the {direction} sweep, at A = {places}")
    starts_high = direction == "up"
    for where, volts, high in (("start", outputs[0], starts_high), ("end", outputs[-1], not starts_high)):
        if not near_rail(volts, high, vdd):
            rail = "the supply" if high else "ground"
            raise StinvError(f"the {direction} sweep does not {where} within 10% of {rail}: "
                             f"Y = {volts:.4f} V at A = {inputs[0 if where == 'start' else -1]:.4f} V")
    return found[0][1]


def decide(vt_plus, vt_minus):
    """The hysteresis VT+ - VT-, in volts; VT+ must lie above VT-."""
    if not vt_plus > vt_minus:
        kind = "no hysteresis" if vt_plus == vt_minus else "inverted hysteresis"
        raise StinvError(f"{kind}: VT+ = {1000 * vt_plus:.2f} mV is not above VT- = {1000 * vt_minus:.2f} mV")
    return vt_plus - vt_minus


def figures(up_inputs, up_outputs, down_inputs, down_outputs, vdd):
    """VT+, VT- and the hysteresis, in volts, from the up and the down sweep."""
    vt_plus = switching_point("up", up_inputs, up_outputs, vdd)
    vt_minus = switching_point("down", down_inputs, down_outputs, vdd)
    return vt_plus, vt_minus, decide(vt_plus, vt_minus)


def restarts(text):
    return len(RESTART.findall(text))


# decks

def subckt_ports(text):
    try:
        return spice.subckt_ports(text, CELL)
    except spice.SpiceError as err:
        raise StinvError(str(err)) from None


def instance(ports):
    if sorted(p.upper() for p in ports) != sorted(NETS):
        raise StinvError(f"{CELL} has the ports {' '.join(ports)}, not {' '.join(NETS)}")
    return f"x1 {' '.join(NETS[p.upper()] for p in ports)} {CELL}"


def deck(setup, ports, title, source, analysis, probes, data):
    lines = [f"* {title} of {CELL} at {setup.corner}", setup.header.rstrip("\n"),
             f'.include "{setup.netlist}"', f".options {OPTIONS}",
             f"vsupply vpwr 0 {setup.vdd:g}", f"vin a 0 {source}", instance(ports), analysis,
             ".control", "set wr_singlescale", "set wr_vecnames", "run"]
    lines += [f"wrdata {data} {probes}"] if data else [f"print {probes}"]
    return "\n".join(lines + ["quit", ".endc", ".end", ""])


def number(volts):
    return f"{volts:.7g}"


def simulate(text, folder, name, init):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.dat"):
        old.unlink()
    try:
        return spice.run(text, folder, name, init=init), folder
    except spice.SpiceError as err:
        raise StinvError(str(err)) from None


# simulation

def ports_of(setup):
    if not setup.netlist.is_file():
        raise StinvError(f"no netlist {setup.netlist}")
    return subckt_ports(setup.netlist.read_text())


def sweep(setup, direction, init=INIT):
    """One DC sweep of the input, checked for points solved from scratch before it switches."""
    ports = ports_of(setup)
    levels = grid(setup.vdd, direction)
    first, step = levels[0], STEP if direction == "up" else -STEP

    text, _ = simulate(deck(setup, ports, "operating point", number(first), ".op", "v(y)", None),
                       setup.folder, f"{direction}_op", init)
    level = LEVEL.search(text)
    if not level or not math.isfinite(float(level.group(1))):
        raise StinvError(f"the operating point at A = {first:g} V printed no level of Y")
    start = restarts(text)

    def run_to(stop, name):
        analysis = f".dc vin {number(first)} {number(stop)} {number(step)}"
        text, folder = simulate(deck(setup, ports, f"{direction} sweep", number(first), analysis, "v(a) v(y)",
                                     f"{name}.dat"), setup.folder, name, init)
        points = round(abs(stop - first) / STEP) + 1
        return restarts(text), read_sweep(folder / f"{name}.dat", direction, setup.vdd, points)

    restarted, (inputs, outputs) = run_to(levels[-1], direction)
    if restarted > start:
        found = crossings(inputs, outputs, setup.vdd / 2)
        last = found[0][0] if found else len(inputs) - 1
        before, _ = run_to(inputs[last], f"{direction}_held")
        if before > start:
            raise StinvError(f"the {direction} sweep was solved from scratch after its first point, "
                             f"{before} times up to A = {inputs[last]:g} V against {start} times in the "
                             f"operating point at A = {first:g} V, and may have lost its state")
    return Sweep(direction, inputs, outputs, restarted, start)


def agree(dc, slow):
    """The DC switching points against those of the slow transient, in volts."""
    for word, swept, ramped in (("VT+", dc[0], slow[0]), ("VT-", dc[1], slow[1])):
        if not (math.isfinite(swept) and math.isfinite(ramped)) or abs(swept - ramped) > AGREE:
            raise StinvError(f"{word} of the DC sweeps, {1000 * swept:.2f} mV, is more than "
                             f"{1000 * AGREE:g} mV from the slow transient's {1000 * ramped:.2f} mV")


def measure(setup, init=INIT, check_ramp=CHECK_RAMP):
    up = sweep(setup, "up", init)
    down = sweep(setup, "down", init)
    vt_plus, vt_minus, _ = figures(up.inputs, up.outputs, down.inputs, down.outputs, setup.vdd)

    # a point solved from scratch that lands in the other state makes a crossing of its own,
    # which no restart count can tell from the switch, so every run is held against a transient
    slow = transient(setup, check_ramp, init=init)
    agree((vt_plus, vt_minus), slow)
    return Result(setup.corner, setup.vdd, vt_plus, vt_minus, up, down, slow)


def transient(setup, ramp=RAMP, points=RAMP_POINTS, init=INIT):
    """VT+ and VT- from a triangular input, 0 to vdd in ramp seconds and back in as many."""
    ports = ports_of(setup)
    step = ramp / points
    source = f"pwl(0 0 {ramp:g} {setup.vdd:g} {2 * ramp:g} 0)"
    analysis = f".tran {step:g} {2 * ramp:g} 0 {step:g}"
    _, folder = simulate(deck(setup, ports, "triangular transient", source, analysis, "v(a) v(y)", "ramp.dat"),
                         setup.folder, "ramp", init)
    times, inputs, outputs = read_ramp(folder / "ramp.dat", ramp)
    half = setup.vdd / 2
    found = crossings(inputs, outputs, half)
    if not near_rail(outputs[0], True, setup.vdd) or not near_rail(outputs[-1], True, setup.vdd):
        raise StinvError(f"the transient does not start and end with Y within 10% of the supply "
                         f"({outputs[0]:.4f} V, {outputs[-1]:.4f} V)")
    if len(found) != 2:
        raise StinvError(f"Y crosses vdd/2 {len(found)} times in the transient, not twice")
    (fall, vt_plus), (rise, vt_minus) = found
    if not (outputs[fall] > half and times[fall + 1] <= ramp and times[rise] >= ramp):
        raise StinvError("Y does not fall while A rises and rise while A falls")
    return vt_plus, vt_minus


# picture

COLOURS = ("#1f5fa8", "#c0392b", "#2e8b57", "#8e44ad", "#b8860b")
WIDTH, HEIGHT = 680, 480
LEFT, RIGHT, TOP, BOTTOM = 70, 210, 30, 60


def picture(results):
    """The transfer curves v(Y) against v(A) of every result, up and down, as SVG text."""
    if not results:
        raise StinvError("no corners to draw")
    span = max(r.vdd for r in results)
    margin = 0.05 * span
    plot_width, plot_height = WIDTH - LEFT - RIGHT, HEIGHT - TOP - BOTTOM

    # a margin keeps the rails off the frame
    def x(volts):
        return LEFT + (volts + margin) / (span + 2 * margin) * plot_width

    def y(volts):
        return TOP + (1 - (volts + margin) / (span + 2 * margin)) * plot_height

    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{WIDTH}" height="{HEIGHT}" '
           f'viewBox="0 0 {WIDTH} {HEIGHT}" font-family="sans-serif" font-size="12">',
           f'<rect width="{WIDTH}" height="{HEIGHT}" fill="white"/>',
           f'<text x="{LEFT + plot_width / 2:.1f}" y="18" text-anchor="middle">{CELL} transfer curve</text>']

    # axes and ticks
    out.append(f'<rect x="{LEFT}" y="{TOP}" width="{plot_width}" height="{plot_height}" fill="none" stroke="black"/>')
    ticks = int(math.floor(span / 0.1 + 1e-6))
    for k in range(ticks + 1):
        volts = k * 0.1
        out.append(f'<line x1="{x(volts):.1f}" y1="{TOP + plot_height}" x2="{x(volts):.1f}" '
                   f'y2="{TOP + plot_height + 5}" stroke="black"/>')
        out.append(f'<text x="{x(volts):.1f}" y="{TOP + plot_height + 18}" text-anchor="middle">{volts:.1f}</text>')
        out.append(f'<line x1="{LEFT - 5}" y1="{y(volts):.1f}" x2="{LEFT}" y2="{y(volts):.1f}" stroke="black"/>')
        out.append(f'<text x="{LEFT - 8}" y="{y(volts) + 4:.1f}" text-anchor="end">{volts:.1f}</text>')
    out.append(f'<text x="{LEFT + plot_width / 2:.1f}" y="{HEIGHT - 20}" text-anchor="middle">v(A) (V)</text>')
    out.append(f'<text x="20" y="{TOP + plot_height / 2:.1f}" text-anchor="middle" '
               f'transform="rotate(-90 20 {TOP + plot_height / 2:.1f})">v(Y) (V)</text>')

    # curves, switching points and legend
    legend_y = TOP + 10
    for index, result in enumerate(results):
        colour = COLOURS[index % len(COLOURS)]
        name = html.escape(result.corner)
        for curve, dash in ((result.up, ""), (result.down, ' stroke-dasharray="6 4"')):
            points = " ".join(f"{x(a):.2f},{y(v):.2f}" for a, v in zip(curve.inputs, curve.outputs))
            out.append(f'<polyline points="{points}" fill="none" stroke="{colour}" stroke-width="1.5"{dash}/>')
            out.append(f'<line x1="{WIDTH - RIGHT + 15}" y1="{legend_y}" x2="{WIDTH - RIGHT + 45}" y2="{legend_y}" '
                       f'stroke="{colour}" stroke-width="1.5"{dash}/>')
            out.append(f'<text x="{WIDTH - RIGHT + 52}" y="{legend_y + 4}">{name} {curve.direction}</text>')
            legend_y += 18
        for label, volts, side in (("VT+", result.vt_plus, 1), ("VT-", result.vt_minus, -1)):
            out.append(f'<circle cx="{x(volts):.2f}" cy="{y(result.vdd / 2):.2f}" r="3.5" fill="{colour}"/>')
            out.append(f'<text x="{x(volts) + 6 * side:.2f}" y="{y(result.vdd / 2) - 8 - 14 * index:.2f}" '
                       f'text-anchor="{"start" if side > 0 else "end"}" fill="{colour}">{label}</text>')
            out.append(f'<text x="{WIDTH - RIGHT + 15}" y="{legend_y + 4}" fill="{colour}">'
                       f'{label} {1000 * volts:.2f} mV</text>')
            legend_y += 18
        legend_y += 8
    out.append("</svg>")
    return "\n".join(out) + "\n"


# set-up

def from_signoff(environ):
    try:
        return spice.signoff_setup(environ)
    except spice.SpiceError as err:
        raise StinvError(str(err)) from None


def by_hand(corner_name, netlist=None, folder=None):
    try:
        corner = spice.corner(corner_name)
        header = spice.expanded_header(corner)
    except spice.SpiceError as err:
        raise StinvError(str(err)) from None
    netlist = Path(netlist) if netlist else spice.ROOT / "build" / "extracted" / f"{CELL}.spice"
    folder = Path(folder) if folder else spice.ROOT / "build" / "stinv" / corner.name
    return Setup(corner.name, corner.vdd, header, netlist.resolve(), folder.resolve())


def summary(result):
    return (f"stinv at {result.corner}: VT+ {1000 * result.vt_plus:.2f} mV, VT- {1000 * result.vt_minus:.2f} mV "
            f"(slow transient {1000 * result.slow[0]:.2f} mV, {1000 * result.slow[1]:.2f} mV); "
            f"restarts up {result.up.restarts} (operating point {result.up.start_restarts}), "
            f"down {result.down.restarts} (operating point {result.down.start_restarts})")


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(prog="python -m detrak.stinv", description=__doc__.splitlines()[0])
    parser.add_argument("--corner", action="append", default=[],
                        help="corner of the limits file, more than one with --svg; default: the signoff environment")
    parser.add_argument("--netlist", help=f"netlist holding {CELL}; default build/extracted/{CELL}.spice")
    parser.add_argument("--dir", help="run folder; default build/stinv/CORNER, and DIR/CORNER with --svg")
    parser.add_argument("--svg", help="draw the transfer curves of every --corner into this file")
    args = parser.parse_args(argv)
    try:
        if args.svg:
            if not args.corner:
                raise StinvError("give --corner for every corner to draw")
            results = []
            for name in args.corner:
                folder = Path(args.dir) / name if args.dir else None
                results.append(measure(by_hand(name, args.netlist, folder)))
                print(summary(results[-1]), file=sys.stderr)
            Path(args.svg).write_text(picture(results))
            return 0
        if len(args.corner) > 1:
            raise StinvError("give one --corner, or several with --svg")
        if args.corner:
            setup = by_hand(args.corner[0], args.netlist, args.dir)
        elif environ.get("SIGNOFF_HEADER"):
            setup = from_signoff(environ)
        else:
            raise StinvError("give --corner, or run under signoff")
        result = measure(setup)
    except (StinvError, OSError) as err:
        print(f"stinv: {err}", file=sys.stderr)
        return 1
    print(summary(result), file=sys.stderr)
    print(f"vt_plus_mv = {1000 * result.vt_plus:.2f}")
    print(f"vt_minus_mv = {1000 * result.vt_minus:.2f}")
    print(f"hysteresis_mv = {1000 * result.hysteresis:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
