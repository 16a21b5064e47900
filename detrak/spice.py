"""ngspice set-up shared by the characteriser and the benches."""

import math
import os
import queue
import re
import subprocess
import threading
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "detrak.limits.toml"
SPICEINIT = ("set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1", "set numdgt=10")


class SpiceError(Exception):
    def __init__(self, message, text="", first=0):
        super().__init__(message)
        self.text = text       # what ngspice printed, when it is known
        self.first = first     # where the first error message starts in it


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


def corners(path=LIMITS):
    """The corners of the specification, from the locked limits file."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"no limits file {path}")
    data = tomllib.loads(path.read_text())
    found = []
    for entry in data.get("corner", []):
        try:
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"])))
        except (KeyError, TypeError, ValueError) as err:
            raise SpiceError(f"{path}: corner entry {entry!r} is incomplete: {err}") from None
    if not found:
        raise SpiceError(f"{path}: no corners")
    return found


def corner(name, path=LIMITS):
    for one in corners(path):
        if one.name == name:
            return one
    raise SpiceError(f"unknown corner {name}")


def model_library():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise SpiceError(f"no model library {path}")
    return path


def header(one):
    return (f'.lib "{model_library()}" {one.process}\n'
            f".temp {one.temp:g}\n.param vdd={one.vdd:g}\n")


def _cards(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.M | re.S)
    if not match:
        raise SpiceError(f"{path} has no section {name}")
    lines = []
    for line in match.group(1).splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if not words or line.startswith("*"):
            continue
        if words[0].lower() == ".include" and len(words) == 2:
            lines.append(f'.include "{path.parent / words[1]}"')
        elif words[0].lower() == ".lib" and len(words) == 3:
            lines += _cards(path.parent / words[1], words[2])
        elif words[0].lower() == ".param":
            lines.append(line.strip())
        else:
            raise SpiceError(f"{path}: cannot write out {line.strip()!r} of section {name}")
    return lines


def section(one):
    """The corner's section of the model library written out card by card, each include with its whole path.

    ngspice reads these cards in well under a second, where a .lib of the combined library
    takes several seconds because it reads the files of every section.
    """
    return "\n".join(_cards(model_library(), one.process)) + "\n"


def expanded_header(one):
    """As header, with the model section written out."""
    return section(one) + f".temp {one.temp:g}\n.param vdd={one.vdd:g}\n"


def spiceinit(folder, init=SPICEINIT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|no such command|Unable to open|^Undefined parameter|"
                    r"Too (few|many) parameters|Command '\w+' failed", re.M)


def run(deck, folder, name, timeout_runs=None, init=SPICEINIT):
    """Run one deck in its folder with one thread; returns the printed text. init holds the lines of .spiceinit."""
    folder = Path(folder)
    spiceinit(folder, init)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"})
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    problems = [m.group(0).strip() for m in _ERROR.finditer(text)]
    if done.returncode != 0 or problems:
        raise SpiceError(f"ngspice failed on {path}: {problems[:3] or ['exit code ' + str(done.returncode)]}")
    return text


class Pipe:
    """One ngspice process in pipe mode, fed commands in batches; the characteriser decides
    its later runs from the data of earlier ones without loading the models again."""

    def __init__(self, folder, name, init=SPICEINIT):
        self.folder = Path(folder)
        self.name = name
        spiceinit(self.folder, init)
        self.process = subprocess.Popen(
            ["ngspice", "-p"], cwd=self.folder, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1,
            env=os.environ | {"SPICE_USERINIT_DIR": str(self.folder), "OMP_NUM_THREADS": "1"})
        self.text = []
        self.batches = 0
        self._lines = queue.Queue()
        self._reader = threading.Thread(target=self._read, daemon=True)
        self._reader.start()

    def _read(self):
        for line in self.process.stdout:
            self._lines.put(line)
        self._lines.put(None)

    def send(self, commands):
        """Run the commands and return what ngspice printed for them."""
        self.batches += 1
        mark = f"detrak_batch_{self.batches}_done"
        try:
            self.process.stdin.write("\n".join([*commands, f"echo {mark}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"ngspice of {self.folder / self.name} stopped before batch {self.batches}") from None
        printed = []
        while True:
            line = self._lines.get()
            if line is None:
                self.text += printed
                last = " / ".join(line.strip() for line in printed if line.strip())[-200:]
                raise SpiceError(f"ngspice of {self.folder / self.name} stopped in batch {self.batches}, "
                                 f"exit code {self.process.wait()}, after: {last}")
            # after a failed source ngspice stops echoing commands and leaves its prompts on
            # the line of the next output
            if re.fullmatch(rf"(ngspice \d+ -> )*{mark}", line.strip()):
                break
            printed.append(line)
        self.text += printed
        text = "".join(printed)
        problems = list(_ERROR.finditer(text))
        if problems:
            start = text.rfind("\n", 0, problems[0].start()) + 1
            shown = " / ".join(line.strip() for line in text[start:].splitlines()[:3] if line.strip())
            raise SpiceError(f"ngspice failed in batch {self.batches} of {self.folder / self.name}: {shown}",
                             text, problems[0].start())
        return text

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        code = self._finish()
        if code != 0:
            raise SpiceError(f"ngspice of {self.folder / self.name} ended with exit code {code}")

    def _finish(self):
        """Wait for the process, keep the rest of its output and write the log; returns the exit code."""
        code = self.process.wait()
        self._reader.join()
        while not self._lines.empty():
            line = self._lines.get()
            if line is not None:
                self.text.append(line)
        (self.folder / f"{self.name}.log").write_text("".join(self.text))
        return code

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is None:
            self.close()
            return False
        self.process.kill()
        self._finish()
        return False


_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+|nan|failed)\s*$", re.M)


def values(text):
    """Lines 'name = number' as a dict; a measure that failed reads nan."""
    out = {}
    for name, value in _VALUE.findall(text):
        try:
            out[name.lower()] = float(value)
        except ValueError:
            out[name.lower()] = math.nan
    return out


def columns(path, count):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, time first."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no {path.name}")
    lines = path.read_text().splitlines()
    if not lines or len(lines[0].split()) != count:
        raise SpiceError(f"{path.name}: the header does not name {count} columns")
    found = [[] for _ in range(count)]
    for number, line in enumerate(lines[1:], 2):
        words = line.split()
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            numbers = []
        if len(numbers) != count or not all(math.isfinite(value) for value in numbers):
            raise SpiceError(f"{path.name}:{number}: cannot read {line.strip()[:60]!r}")
        for column, value in zip(found, numbers):
            column.append(value)
    times = found[0]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise SpiceError(f"{path.name}: time does not run forward over two or more points")
    return found


# benches run by signoff as commands

@dataclass(frozen=True)
class Setup:
    corner: str
    vdd: float
    header: str          # deck text that loads the models
    netlist: Path
    folder: Path


def signoff_setup(environ):
    """The corner, header, netlist and run folder that signoff gives a command bench."""
    need = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [key for key in need if not environ.get(key)]
    if missing:
        raise SpiceError(f"signoff environment lacks {', '.join(missing)}")
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise SpiceError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} is not a number") from None
    header = Path(environ["SIGNOFF_HEADER"])
    if not header.is_file():
        raise SpiceError(f"no header {header}")
    return Setup(environ["SIGNOFF_CORNER"], vdd, f'.include "{header.resolve()}"\n',
                 Path(environ["SIGNOFF_NETLIST"]).resolve(), Path(environ["SIGNOFF_DIR"]).resolve())


def subckt_ports(text, name):
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [w for w in words[2:] if "=" not in w]
    raise SpiceError(f"no .subckt {name} in the netlist")
