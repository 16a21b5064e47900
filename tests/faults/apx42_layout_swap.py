# deliberate test bug: the pin labels X2 and X3 of the built APX42_1 are swapped in its
# GDS, so each label names the other pin's wiring; LVS must fail on it.
# usage: python tests/faults/apx42_layout_swap.py build/gds/detrak__apx42_1.gds

import sys

import gdstk

SWAP = {"X2": "X3", "X3": "X2"}


def main(path):
    library = gdstk.read_gds(path)
    swapped = 0
    for cell in library.cells:
        for label in cell.labels:
            if label.text in SWAP:
                label.text = SWAP[label.text]
                swapped += 1
    if swapped != len(SWAP):
        sys.exit(f"{path}: found {swapped} labels of {' and '.join(SWAP)}, expected one each")
    library.write_gds(path)


if __name__ == "__main__":
    main(sys.argv[1])
