"""Figures of the routed block, read from the reports of its OpenROAD flow.

utilisation_pct is the percentage in OpenROAD's own report_design_area line in
utilisation.txt (Design area 366 um^2 80% utilization.). It is the area of every
placed instance over the core area, taken before filler placement, so taps count
and fillers do not. It is read as printed and never recomputed. OpenROAD rounds it
to a whole percent, so a core at 69.6% is printed as 70.

pin_access_errors is the number of pin-access warnings and errors that the detailed
router wrote to 5_route.log. These message codes count:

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
printed and the bench exits 1. The same holds when OpenROAD stopped printing a
counted message at its message limit. Any other error, a log that does not show
both steps completed, and a line in brackets that is not an OpenROAD message fail
without figures.

error_table_mismatches needs the Icarus error table of the multiplier, which is not
built yet. Nothing is printed for it, and stderr says so.
"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

DIRECTORY = "build/block"
LOG = "5_route.log"
REPORT = "utilisation.txt"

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

UNMEASURED = "error_table_mismatches is not measured: the multiplier and its Icarus error table are not built yet"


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
    text = read_text(path, "utilisation report")
    found = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line:
            continue
        match = AREA_LINE.fullmatch(line)
        if not match:
            raise BenchError(f"{path}:{number}: not a report_design_area line: {line}")
        found.append(float(match.group(2)))
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} report_design_area lines where exactly one is needed")
    value = found[0]
    if not 0 < value <= 100:
        raise BenchError(f"{path}: utilisation {value:g}% is outside 0 to 100%")
    return value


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


# bench

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m detrak.blockbench", description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=DIRECTORY, help=f"block run folder; default {DIRECTORY}")
    args = parser.parse_args(argv)
    folder = Path(args.dir)
    try:
        utilisation = read_utilisation(folder / REPORT)
        access = count_pin_access(folder / LOG)
    except BenchError as err:
        print(f"blockbench: {err}", file=sys.stderr)
        return 2

    for message in access.errors:
        print(f"blockbench: line {message.line}: [{message.level} {message.name}] {message.text}", file=sys.stderr)
    print(f"utilisation_pct = {utilisation:g}")
    print(f"pin_access_errors = {access.count}")
    print(f"blockbench: {UNMEASURED}", file=sys.stderr)
    if not access.complete:
        print(f"blockbench: pin_access_errors is a lower bound: {access.why}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
