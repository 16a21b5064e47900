from pathlib import Path

import pytest

from detrak import cells, netlist

CASES = Path(__file__).parent / "cases" / "netlist"
ROOT = Path(__file__).resolve().parent.parent
PORTS = ("A", "Y", "VGND", "VNB", "VPB", "VPWR")


def test_reads_the_inverter():
    cell = cells.get("detrak__inv_1")
    read = netlist.read(Path(__file__).parent.parent / "cells" / "detrak__inv_1.spice", cell.ports)
    assert read.ports == cell.ports
    assert sorted((d.kind, d.width) for d in read.devices) == [("n", 0.42), ("p", 1.55)]


def test_least_width_is_accepted():
    read = netlist.read(CASES / "least.spice", PORTS)
    assert [d.width for d in read.devices] == [0.42, 0.42]


@pytest.mark.parametrize("case, message", [
    ("unknown_device", "unknown device sky130_fd_pr__nfet_01v8"),
    ("narrow", "width 0.415 um is under 0.42 um"),
    ("no_vpb", "missing port VPB"),
    ("no_size", "W and L are both needed"),
])
def test_bad_schematic_fails(case, message):
    with pytest.raises(netlist.NetlistError, match=message):
        netlist.read(CASES / f"{case}.spice", PORTS)


def test_missing_file_fails():
    with pytest.raises(netlist.NetlistError, match="no such schematic"):
        netlist.read(CASES / "absent.spice", PORTS)


# cell rules

def test_every_cell_keeps_the_cell_rules():
    from detrak import cells as table, library
    logic = [table.get(name) for name in library.cell_names() if table.get(name).kind == "logic"]
    assert "detrak__pa1_1" in [cell.name for cell in logic]
    for cell in logic:
        netlist.check_cell_rules(netlist.read(ROOT / "cells" / f"{cell.name}.spice", cell.ports), cell)


def test_an_output_driving_a_gate_fails():
    from detrak import cells as table
    cell = table.get("detrak__ha_1")
    schematic = netlist.read(CASES / "rules" / "detrak__ha_1.spice", cell.ports)
    with pytest.raises(netlist.NetlistError, match="output COUT drives the gate of XN4"):
        netlist.check_cell_rules(schematic, cell)


def test_the_plain_schmitt_inverter_fails_where_the_buffered_one_passes():
    from detrak import cells as table
    cell = table.get("detrak__stinv_1")
    schematic = netlist.read(CASES / "rules" / "detrak__stinv_1.spice", cell.ports)
    with pytest.raises(netlist.NetlistError, match="output Y drives the gate of XNF"):
        netlist.check_cell_rules(schematic, cell)
    netlist.check_cell_rules(netlist.read(ROOT / "cells" / "detrak__stinv_1.spice", cell.ports), cell)


def test_an_input_on_a_diffusion_fails():
    from detrak import cells as table
    cell = table.get("detrak__inv_1")
    schematic = netlist.read(CASES / "input_diffusion" / "detrak__inv_1.spice", cell.ports)
    with pytest.raises(netlist.NetlistError, match="input A reaches the diffusion of XN"):
        netlist.check_cell_rules(schematic, cell)


# folding: no finger narrower than the device minimum

@pytest.mark.parametrize("case", ["fold_0_74", "fold_0_65"])
def test_n_width_that_folds_under_the_minimum_fails(case):
    with pytest.raises(netlist.NetlistError, match=r"folds into 2 fingers of 0\.3[27][05] um .* under the 0\.42 um minimum"):
        netlist.read(CASES / f"{case}.spice", PORTS)


@pytest.mark.parametrize("case, width", [("fold_0_645", 0.645), ("fold_0_84", 0.84)])
def test_n_widths_at_the_folding_limits_are_read(case, width):
    read = netlist.read(CASES / f"{case}.spice", PORTS)
    assert [d.width for d in read.devices if d.kind == "n"] == [width]
