"""The library as the sign-off configuration lists it: python -m detrak.library cells|logic."""

import sys
import tomllib
from pathlib import Path

CONFIG = Path(__file__).resolve().parent.parent / "signoff" / "detrak.toml"


class LibraryError(Exception):
    pass


def cell_names(path=CONFIG):
    path = Path(path)
    if not path.is_file():
        raise LibraryError(f"no sign-off configuration {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise LibraryError(f"{path}: {err}") from None
    names = data.get("library", {}).get("cells")
    if not isinstance(names, list) or not names or not all(isinstance(n, str) for n in names):
        raise LibraryError(f"{path}: [library] cells is not a list of names")
    return names


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in (["cells"], ["logic"]):
        print("usage: python -m detrak.library cells|logic", file=sys.stderr)
        return 2
    try:
        names = cell_names()
        if argv == ["logic"]:
            from . import cells
            names = [name for name in names if cells.get(name).kind == "logic"]
        print(" ".join(names))
    except LibraryError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
