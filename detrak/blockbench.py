"""Checks of the routed block, read from the reports of its OpenROAD flow.

utilisation_pct is the area of every placed instance over the core area, taken before
filler placement, so taps count and fillers do not. The flow writes two lines into
utilisation.txt: OpenROAD's own report_design_area line (Design area 366 um^2 80%
utilization.), which is rounded to a whole percent, and the two areas it sums from the
database (Instance area 366.2208 um^2 in core area 457.9264 um^2.). The figure is the
quotient of the areas, cut down to 0.1%, so that 69.96% is printed as 69.9 and never
as 70. OpenROAD's whole percent must lie within half a percent of it, or the report
fails as inconsistent.

A utilisation under 70% is a miss, not a failure, when signoff/pending holds the row
block:utilisation and its reason names the figure reached (69.9%). The check fails
when the block is under 70% and the row is missing or names another figure, and when
the row stands while the block reaches 70%.

pin_access_errors is the number of pin-access warnings and errors that the detailed
router wrote to 5_route.log, and the check fails on any. These message codes count:

| code | message |
|---|---|
| DRT-0073 | No access point for INST/PIN (MASTER). |
| DRT-0074 | No access point for PIN/NAME. |
| DRT-0085 | Valid access pattern combination not found for INSTANCES |
| DRT-0086 | Term NAME (MASTER) does not have any access point. |
| DRT-0087 | No valid pattern for unique instance NAME, master is MASTER. |
| DRT-0090 | Valid access pattern not found for inst NAME(MASTER). |
| DRT-0091 | NAME does not have valid access points. |
| DRT-0276 | Valid access pattern combination not found. |
| DRT-0277, DRT-0278 | Valid access pattern not found. |
| DRT-0300 | Preferred access point is not found |
| DRT-1231 | Pin NAME does not have access point |

Any other DRT warning or error whose text speaks of an access point, an access
pattern or pin access counts as well. A message counts once, however many lines it
spans (DRT-0085 lists its instances on the lines below it).

The log must show that pin access completed (DRT-0166) and after it that detailed
routing completed (DRT-0198). Most of these messages are errors that stop the
router, so a log that ends at one of them holds a lower bound: the figures are
printed and the check fails. The same holds when OpenROAD stopped printing a
counted message at its message limit. Any other error, a log that does not show
both steps completed, and a line in brackets that is not an OpenROAD message fail
without figures.
"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

DIRECTORY = "build/block"
LOG = "5_route.log"
REPORT = "utilisation.txt"
PENDING = "signoff/pending"
FLOOR = 70
ROW = "block:utilisation"

PIN_ACCESS_CODES = frozenset({73, 74, 85, 86, 87, 90, 91, 276, 277, 278, 300, 1231})
PIN_ACCESS_WORDS = re.compile(r"access points?\b|access patterns?\b|pin access|valid ap\b", re.IGNORECASE)
PIN_ACCESS_DONE = 166
ROUTING_DONE = 198
FAILING = ("WARNING", "ERROR", "CRITICAL")

MESSAGE = re.compile(r"\[(INFO|WARNING|ERROR|CRITICAL) ([A-Z][A-Z0-9]{1,4})-(\d{4})\](.*)")
DEBUG = re.compile(r"\[DEBUG [A-Z][A-Z0-9]{1,4}-\w+\].*")
LIMIT = re.compile(r"\s*message limit \(\d+\) reached\. This message will no longer print\.")
NUMBER = r"(\d+(?:\.\d+)?)"
AREA_LINE = re.compile(rf"Design area {NUMBER} um\^2 {NUMBER}% utilization\.")
SUM_LINE = re.compile(rf"Instance area {NUMBER} um\^2 in core area {NUMBER} um\^2\.")


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Message:
    line: int
    level: str
    tool: str
    code: int
    text: str

    @property
    def name(self):
        return f"{self.tool}-{self.code:04d}"


@dataclass(frozen=True)
class PinAccess:
    errors: tuple        # counted messages in log order
    complete: bool
    why: str             # why an incomplete count is only a lower bound

    @property
    def count(self):
        return len(self.errors)


def read_text(path, what):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no {what} {path}")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as err:
        raise BenchError(f"{path}: cannot be read: {err}") from None


# utilisation

def read_utilisation(path):
    """Percentage of the core under instances, cut down to 0.1%."""
    text = read_text(path, "utilisation report")
    reported, sums = [], []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        area, summed = AREA_LINE.fullmatch(line), SUM_LINE.fullmatch(line)
        if area:
            reported.append(float(area.group(2)))
        elif summed:
            sums.append((float(summed.group(1)), float(summed.group(2))))
        else:
            raise BenchError(f"{path}:{number}: neither a report_design_area line nor the summed areas: {line}")
    if len(reported) != 1 or len(sums) != 1:
        raise BenchError(f"{path}: {len(reported)} report_design_area lines and {len(sums)} lines of summed "
                         "areas where exactly one of each is needed")
    instances, core = sums[0]
    if not 0 < instances <= core:
        raise BenchError(f"{path}: instance area {instances:g} um^2 is not within the core area {core:g} um^2")
    exact = 100 * instances / core
    if abs(reported[0] - exact) > 0.5 + 1e-9:
        raise BenchError(f"{path}: OpenROAD reports {reported[0]:g}% where the summed areas give {exact:.2f}%")
    # rounded to 1e-6 first, so that a quotient such as 79.99999999999999 is read as 80
    return math.floor(round(exact, 6) * 10) / 10


# pending row of a utilisation miss

def read_pending(path):
    """{key: reason} of the pending list."""
    text = read_text(path, "pending list")
    rows = {}
    for number, raw in enumerate(text.splitlines(), 1):
        if not raw.strip():
            continue
        words = raw.split(None, 1)
        if len(words) != 2:
            raise BenchError(f"{path}:{number}: a row needs a key and its reason: {raw.strip()}")
        if words[0] in rows:
            raise BenchError(f"{path}:{number}: {words[0]} stands twice")
        rows[words[0]] = words[1].strip()
    return rows


def utilisation_verdict(utilisation, rows):
    """(passed, message) for the utilisation and the pending rows."""
    figure = f"{utilisation:.1f}%"
    if utilisation >= FLOOR:
        if ROW in rows:
            return False, f"{ROW} stands on the pending list while the block reaches {figure}"
        return True, ""
    if ROW not in rows:
        return False, f"utilisation {figure} is under {FLOOR}% and the pending list has no {ROW} row"
    named = re.findall(r"(\d+(?:\.\d+)?)\s*%", rows[ROW])
    if figure not in [f"{float(value):.1f}%" for value in named]:
        return False, f"the pending row {ROW} does not name the figure reached, {figure}"
    return True, f"utilisation {figure} is under {FLOOR}%, a miss listed as {ROW}"


# detailed router log

def messages(text, path):
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line.startswith("["):
            continue
        match = MESSAGE.fullmatch(line)
        if match:
            level, tool, code, rest = match.groups()
            found.append(Message(number, level, tool, int(code), rest.strip()))
        elif not DEBUG.fullmatch(line):
            raise BenchError(f"{path}:{number}: not an OpenROAD message: {line}")
    return found


def is_pin_access(message):
    if message.level not in FAILING or message.tool != "DRT":
        return False
    return message.code in PIN_ACCESS_CODES or bool(PIN_ACCESS_WORDS.search(message.text))


def count_pin_access(path):
    text = read_text(path, "detailed router log")
    found = messages(text, path)

    counted = []
    codes = set(PIN_ACCESS_CODES)
    limited = []
    for message in found:
        if message.tool == "DRT" and LIMIT.fullmatch(message.text):
            limited.append(message)
        elif is_pin_access(message):
            counted.append(message)
            codes.add(message.code)
    cut_short = [m for m in limited if m.code in codes]

    others = [m for m in found if m.level in ("ERROR", "CRITICAL") and m not in counted]
    if others:
        first = others[0]
        raise BenchError(f"{path}:{first.line}: [{first.level} {first.name}] {first.text}")

    done = [m.line for m in found if m.tool == "DRT" and m.level == "INFO" and m.code == PIN_ACCESS_DONE]
    routed = [m.line for m in found if m.tool == "DRT" and m.level == "INFO" and m.code == ROUTING_DONE]
    finished = bool(done and routed and routed[-1] > done[-1])
    stopped = [m for m in counted if m.level in ("ERROR", "CRITICAL")]

    if stopped and routed:
        first = stopped[0]
        raise BenchError(f"{path}:{first.line}: [{first.level} {first.name}] in a log that also shows "
                         "routing completed")
    if stopped:
        last = stopped[-1]
        return PinAccess(tuple(counted), False, f"the router stopped at [{last.level} {last.name}] "
                                                f"on line {last.line}")
    if not finished:
        if not done:
            raise BenchError(f"{path}: no [INFO DRT-{PIN_ACCESS_DONE:04d}], so pin access did not complete")
        raise BenchError(f"{path}: no [INFO DRT-{ROUTING_DONE:04d}] after pin access, so detailed routing "
                         "did not complete")
    if cut_short:
        first = cut_short[0]
        return PinAccess(tuple(counted), False, f"OpenROAD stopped printing {first.name} at its message "
                                                f"limit on line {first.line}")
    return PinAccess(tuple(counted), True, "")


# check

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m detrak.blockbench", description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=DIRECTORY, help=f"block run folder; default {DIRECTORY}")
    parser.add_argument("--pending", default=PENDING, help=f"pending list; default {PENDING}")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        utilisation = read_utilisation(folder / REPORT)
        access = count_pin_access(folder / LOG)
        rows = read_pending(args.pending)
    except BenchError as err:
        print(f"blockbench: {err}", file=sys.stderr)
        return 2

    for message in access.errors:
        print(f"blockbench: line {message.line}: [{message.level} {message.name}] {message.text}", file=sys.stderr)
    print(f"utilisation_pct = {utilisation:.1f}")
    print(f"pin_access_errors = {access.count}")
    status = 0
    passed, why = utilisation_verdict(utilisation, rows)
    if why:
        print(f"blockbench: {why}", file=sys.stderr)
    if not passed:
        status = 1
    if not access.complete:
        print(f"blockbench: pin_access_errors is a lower bound: {access.why}", file=sys.stderr)
        status = 1
    elif access.count:
        print(f"blockbench: the detailed router reports {access.count} pin-access messages", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
