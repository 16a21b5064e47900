# deliberate test bug: two pin labels of a built cell GDS are swapped, so each label names
# the other pin's wiring; LVS must fail on it.
# usage: python tests/faults/swap_labels.py build/gds/CELL.gds PIN PIN

import sys

import gdstk


def main(path, first, second):
    swap = {first: second, second: first}
    library = gdstk.read_gds(path)
    swapped = 0
    for cell in library.cells:
        for label in cell.labels:
            if label.text in swap:
                label.text = swap[label.text]
                swapped += 1
    if swapped != len(swap):
        sys.exit(f"{path}: found {swapped} labels of {first} and {second}, expected one each")
    library.write_gds(path)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: python tests/faults/swap_labels.py GDS PIN PIN")
    main(*sys.argv[1:])
