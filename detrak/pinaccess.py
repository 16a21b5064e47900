"""Access points of input and output pins, counted from the LEF views and the rule table alone.

An access point is a grid position (x on an li1 line, every line_pitch from x =
line_pitch inside the cell, y on a usable met1 track) where an mcon, grown by the li1
enclosure ct.4, lies wholly inside the union of the pin's li1 rectangles, and where the
met1 landing around that mcon (m1.5 beyond the mcon along the track, m1.4 across it)
keeps the met1 spacing m1.2 from every other met1 shape of the macro: the rails and
the other pins' met1, and every met1 obstruction. Spacing is measured conservatively
on each axis alone: a landing clashes with a shape when both its x gap and its y gap
are below m1.2, so a shape that is diagonal to the landing and legal by the euclidean
rule can still remove a point. A pin's count is the number of distinct tracks that hold
at least one access point. Every input pin needs two, and every output pin one;
min_points is the least count over the input pins.

The reader is stricter than LEF itself: every statement must sit on one line and end
with ';', and only VERSION, BUSBITCHARS, DIVIDERCHAR, NAMESCASESENSITIVE, SITE and
MACRO blocks and END LIBRARY may stand outside a macro.
"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

from . import lef, rules as rule_table
from .solve.geometry import Rect

NEED = 2
OUTPUT_NEED = 1
SUPPLY_PINS = ("VGND", "VNB", "VPB", "VPWR")
TOP_LEVEL = ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE")
BLOCKS = ("MACRO", "PIN", "SITE")
DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")


class AccessError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    pitch: int
    tracks: tuple        # (index, y) of usable met1 tracks
    mcon: int
    li1_enclosure: int
    spacing: int
    end_enclosure: int
    side_enclosure: int


@dataclass(frozen=True)
class PinCount:
    macro: str
    pin: str
    tracks: tuple
    points: tuple        # (x, y) in nm

    @property
    def count(self):
        return len(self.tracks)


def nm(value):
    return int(round(value * 1000))


def grid_of(rules):
    rule = rules.rule
    tracks = tuple((k, nm(rules.track_ys[k])) for k in rules.usable_tracks)
    return Grid(nm(rules.line_pitch), tracks, nm(rule["ct.1"]), nm(rule["ct.4"]), nm(rule["m1.2"]),
                nm(rule["m1.5"]), nm(rule["m1.4"]))


# reading

def check_structure(text, path):
    """Block nesting, END names and statement ends, which lef.parse leaves loose."""
    stack = []
    closed = False
    seen = set()
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("#")[0].strip()
        if not line:
            continue
        words = line.replace(";", " ; ").split()
        head = words[0]

        def bad(why):
            raise AccessError(f"{path}:{number}: {why}: {raw.strip()}")

        if closed:
            bad("text after END LIBRARY")
        opens_block = head in BLOCKS and ";" not in words
        if opens_block:
            if len(words) != 2:
                bad(f"{head} needs exactly one name")
            if head == "PIN" and (not stack or stack[-1][0] != "MACRO"):
                bad("PIN outside a MACRO")
            if head in ("MACRO", "SITE") and stack:
                bad(f"{head} inside a block")
            key = (head, words[1]) if head != "PIN" else (head, stack[-1][1], words[1])
            if key in seen:
                bad(f"{head} {words[1]} appears twice")
            seen.add(key)
            stack.append((head, words[1]))
            continue
        if head in ("PORT", "OBS"):
            if len(words) != 1:
                bad(f"{head} takes nothing after it")
            wanted = "PIN" if head == "PORT" else "MACRO"
            if not stack or stack[-1][0] != wanted:
                bad(f"{head} outside a {wanted}")
            stack.append((head, None))
            continue
        if head == "END":
            if len(words) > 2:
                bad("END with more than one name")
            name = words[1] if len(words) == 2 else None
            if not stack:
                if name != "LIBRARY":
                    bad("END with nothing open")
                closed = True
                continue
            kind, open_name = stack[-1]
            if kind in ("PORT", "OBS"):
                if name is not None:
                    bad(f"END {name} while {kind} is open")
            elif name != open_name:
                bad(f"END {name} while {kind} {open_name} is open")
            stack.pop()
            continue
        if words[-1] != ";" or words.count(";") != 1:
            bad("statement without exactly one closing ';'")
        if len(words) < 3:
            bad("statement without a value")
        if not stack and head not in TOP_LEVEL:
            bad("unknown statement outside a MACRO")
    if stack:
        kind, name = stack[-1]
        raise AccessError(f"{path}: {kind} {name or ''} is not closed".replace("  ", " "))


def read_lef(path):
    path = Path(path)
    if not path.is_file():
        raise AccessError(f"no LEF file {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise AccessError(f"{path}: cannot be read: {err}") from None
    check_structure(text, path)
    try:
        macros = lef.parse(text, str(path))
    except ValueError as err:
        raise AccessError(str(err)) from None
    except (IndexError, KeyError) as err:
        raise AccessError(f"{path}: cannot be read: {err!r}") from None
    if not macros:
        raise AccessError(f"{path}: no MACRO")
    for name, macro in macros.items():
        if macro["size"] is None:
            raise AccessError(f"{path}: MACRO {name} has no SIZE")
        for pin_name, pin in macro["pins"].items():
            if pin["direction"] not in DIRECTIONS:
                raise AccessError(f"{path}: pin {name}/{pin_name} has no DIRECTION of {', '.join(DIRECTIONS)}")
        for rect in all_rects(macro):
            if rect.x0 >= rect.x1 or rect.y0 >= rect.y1:
                raise AccessError(f"{path}: MACRO {name} has a RECT without area: {rect}")
    return macros


def all_rects(macro):
    for pin in macro["pins"].values():
        for rects in pin["rects"].values():
            yield from rects
    for rects in macro["obs"].values():
        yield from rects


# geometry

def covered(target, rects):
    """True when the union of rects covers the target rectangle."""
    pieces = [r for r in rects if r.x0 < target.x1 and r.x1 > target.x0
              and r.y0 < target.y1 and r.y1 > target.y0]
    xs = sorted({target.x0, target.x1} | {x for r in pieces for x in (r.x0, r.x1)
                                          if target.x0 < x < target.x1})
    ys = sorted({target.y0, target.y1} | {y for r in pieces for y in (r.y0, r.y1)
                                          if target.y0 < y < target.y1})
    for left, right in zip(xs, xs[1:]):
        for bottom, top in zip(ys, ys[1:]):
            cx, cy = left + right, bottom + top
            if not any(2 * r.x0 <= cx <= 2 * r.x1 and 2 * r.y0 <= cy <= 2 * r.y1 for r in pieces):
                return False
    return True


def clashes(landing, shape, spacing):
    gx = max(landing.x0, shape.x0) - min(landing.x1, shape.x1)
    gy = max(landing.y0, shape.y0) - min(landing.y1, shape.y1)
    return gx < spacing and gy < spacing


def access_points(macro, pin_name, grid):
    width = nm(macro["size"][0])
    li1 = macro["pins"][pin_name]["rects"].get("li1", [])
    met1 = list(macro["obs"].get("met1", []))
    for name, pin in macro["pins"].items():
        if name != pin_name:
            met1 += pin["rects"].get("met1", [])
    half = grid.mcon // 2
    points = []
    for line in range(1, width // grid.pitch + 1):
        x = line * grid.pitch
        if x >= width:
            break
        for track, y in grid.tracks:
            mcon = Rect(x - half, y - half, x + half, y + half)
            if not covered(mcon.grown(grid.li1_enclosure), li1):
                continue
            landing = mcon.grown(grid.end_enclosure, grid.side_enclosure)
            if any(clashes(landing, shape, grid.spacing) for shape in met1):
                continue
            points.append((track, x, y))
    return points


def count_pins(macros, grid, direction="INPUT"):
    counts = []
    for macro_name, macro in macros.items():
        for pin_name, pin in macro["pins"].items():
            if pin["direction"] != direction or pin_name in SUPPLY_PINS:
                continue
            points = access_points(macro, pin_name, grid)
            tracks = tuple(sorted({track for track, _, _ in points}))
            counts.append(PinCount(macro_name, pin_name, tracks, tuple((x, y) for _, x, y in points)))
    return counts


def least(counts):
    if not counts:
        raise AccessError("no input pin in any LEF, so nothing was checked")
    return min(counts, key=lambda c: c.count)


def read_all(paths, rules_path=None):
    if not paths:
        raise AccessError("no LEF files given")
    try:
        rules = rule_table.load(rules_path)
    except rule_table.RuleError as err:
        raise AccessError(str(err)) from None
    grid = grid_of(rules)
    macros = {}
    for path in paths:
        for name, macro in read_lef(path).items():
            if name in macros:
                raise AccessError(f"{path}: MACRO {name} appears twice")
            macros[name] = macro
    return macros, grid


def check(paths, rules_path=None):
    macros, grid = read_all(paths, rules_path)
    counts = count_pins(macros, grid)
    return counts, least(counts)


def check_outputs(paths, rules_path=None):
    """Output pins and their counts; an output needs one access point."""
    macros, grid = read_all(paths, rules_path)
    return count_pins(macros, grid, "OUTPUT")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m detrak.pinaccess", description=__doc__.splitlines()[0])
    parser.add_argument("--rules", help="rule table; default detrak/rules/sky130_12t.toml")
    parser.add_argument("lef", nargs="+")
    args = parser.parse_args(argv)
    try:
        counts, worst = check(args.lef, args.rules)
        outputs = check_outputs(args.lef, args.rules)
    except AccessError as err:
        print(f"pinaccess: {err}", file=sys.stderr)
        return 2
    for entry in counts + outputs:
        tracks = " ".join(str(t) for t in entry.tracks) or "none"
        print(f"{entry.macro} {entry.pin}: {entry.count} (tracks {tracks})")
    print(f"min_points = {worst.count}")
    status = 0
    if worst.count < NEED:
        short = [f"{c.macro}/{c.pin}" for c in counts if c.count < NEED]
        print(f"pinaccess: fewer than {NEED} access points on {', '.join(short)}", file=sys.stderr)
        status = 1
    bare = [f"{c.macro}/{c.pin}" for c in outputs if c.count < OUTPUT_NEED]
    if bare:
        print(f"pinaccess: no access point on output {', '.join(bare)}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
