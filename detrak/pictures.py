"""PNG pictures of GDS layouts, coloured with the kit's KLayout layer properties.

The klayout module comes with the project's virtual environment:

    .venv/bin/python -m detrak.pictures build/pictures build/gds/detrak__inv_1.gds build/block/6_final.gds

Every GDS file gives OUT_DIR/NAME.png of the file's single top cell, with all levels
of hierarchy shown and zoomed to fit in a fixed frame.
"""

import argparse
import os
import sys
from pathlib import Path

WIDTH = 1200
HEIGHT = 1200
BACKGROUND = "#ffffff"
PROPERTIES = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


class PictureError(Exception):
    pass


def layer_properties(environ=None):
    environ = os.environ if environ is None else environ
    root = environ.get("PDK_ROOT")
    if not root:
        raise PictureError("PDK_ROOT is not set, so the kit's layer properties cannot be found")
    path = Path(root) / PROPERTIES
    if not path.is_file():
        raise PictureError(f"no layer properties file {path}")
    return path


def targets(out_dir, sources):
    if not sources:
        raise PictureError("no GDS files given")
    pictures = {}
    for source in map(Path, sources):
        if not source.is_file():
            raise PictureError(f"no GDS file {source}")
        picture = Path(out_dir) / f"{source.stem}.png"
        if picture in pictures:
            raise PictureError(f"{source} and {pictures[picture]} would both be drawn to {picture}")
        pictures[picture] = source
    return [(source, picture) for picture, source in pictures.items()]


def draw(lay, source, picture, properties):
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    try:
        index = view.load_layout(str(source), False)
    except RuntimeError as err:
        raise PictureError(f"{source}: cannot be read: {err}") from None
    layout = view.cellview(index).layout()
    tops = [cell.name for cell in layout.top_cells()]
    if len(tops) != 1:
        raise PictureError(f"{source}: {len(tops)} top cells ({', '.join(tops) or 'none'}) where one is needed")
    top = layout.cell(tops[0])
    if top.bbox().empty():
        raise PictureError(f"{source}: top cell {tops[0]} is empty")
    view.select_cell(top.cell_index(), index)

    # the properties file's own layers, with the layout's other layers after them
    view.load_layer_props(str(properties), True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(picture), WIDTH, HEIGHT)
    if not picture.is_file() or picture.stat().st_size == 0:
        raise PictureError(f"{picture} was not written")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m detrak.pictures", description=__doc__.splitlines()[0])
    parser.add_argument("out_dir")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        try:
            import klayout.lay as lay
        except ImportError:
            raise PictureError("this Python has no klayout module; install the project with make") from None
        properties = layer_properties()
        work = targets(args.out_dir, args.gds)
        Path(args.out_dir).mkdir(parents=True, exist_ok=True)
        for source, picture in work:
            draw(lay, source, picture, properties)
            print(picture)
    except PictureError as err:
        print(f"pictures: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
