"""Row-test block of every logic cell built so far: python -m detrak.rowtest [--out block/rowtest.v]."""

import argparse
import sys
from pathlib import Path

from . import cells, library, liberty

GENERATOR = "python -m detrak.rowtest"
CHAINS = 8
STAGES = 8
TYPICAL = Path("lib/detrak__tt_025C_0v60.lib")


class RowtestError(Exception):
    pass


def logic_cells(names, lib_text):
    """The logic cells of the list, each checked against the typical Liberty."""
    try:
        described = {group.args[0] for group in liberty.parse(lib_text).all("cell")}
    except liberty.LibertyError as err:
        raise RowtestError(f"typical Liberty cannot be read: {err}") from None
    chosen = []
    for name in names:
        try:
            cell = cells.get(name)
        except KeyError as err:
            raise RowtestError(str(err).strip("'\"")) from None
        if cell.kind != "logic":
            continue
        if name not in described:
            raise RowtestError(f"{name}: no cell entry in the typical Liberty")
        chosen.append(cell)
    if not chosen:
        raise RowtestError("no logic cell to place")
    return chosen


def verilog(chosen, chains=CHAINS, stages=STAGES):
    """Short chains of each cell between ports; the first output feeds the next stage."""
    body, ports_in, ports_out = [], 0, 0
    for cell in chosen:
        short = cell.name.removeprefix("detrak__")
        for chain in range(chains):
            previous = None
            for stage in range(stages):
                name = f"{short}_c{chain}_s{stage}"
                pins = []
                for index, pin in enumerate(cell.inputs):
                    if index == 0 and previous is not None:
                        pins.append(f".{pin}({previous})")
                    else:
                        pins.append(f".{pin}(in[{ports_in}])")
                        ports_in += 1
                first, *others = list(cell.outputs)
                last = stage == stages - 1
                if last:
                    pins.append(f".{first}(out[{ports_out}])")
                    ports_out += 1
                else:
                    wire = f"{name}_{first.lower()}"
                    body.append(f"  wire {wire};")
                    pins.append(f".{first}({wire})")
                    previous = wire
                for pin in others:
                    pins.append(f".{pin}(out[{ports_out}])")
                    ports_out += 1
                body.append(f"  {cell.name} {name} ({', '.join(pins)});")
    head = [f"// written by {GENERATOR} from the cell list of signoff/detrak.toml",
            f"`define ROWTEST_INPUTS {ports_in}",
            f"`define ROWTEST_OUTPUTS {ports_out}",
            "",
            "module rowtest (in, out);",
            f"  input [{ports_in - 1}:0] in;",
            f"  output [{ports_out - 1}:0] out;",
            ""]
    return "\n".join(head + body + ["endmodule", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--out", default="block/rowtest.v")
    parser.add_argument("--lib", default=str(TYPICAL))
    parser.add_argument("--config", default=str(library.CONFIG))
    args = parser.parse_args(argv)
    try:
        lib = Path(args.lib)
        if not lib.is_file():
            raise RowtestError(f"no typical Liberty {lib}")
        chosen = logic_cells(library.cell_names(args.config), lib.read_text())
    except (RowtestError, library.LibraryError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    Path(args.out).write_text(verilog(chosen))
    print(f"wrote {args.out}: {len(chosen) * CHAINS * STAGES} instances of {len(chosen)} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
