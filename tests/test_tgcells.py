"""Transmission-gate cells: function table, PA2 error list, DC levels, cut columns."""

import itertools
import json
from pathlib import Path

import pytest

from detrak import cells, dclogic, netlist
from detrak.solve import SolveError, route, solve, solver
from detrak.solve.geometry import Template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def exact_adder(x, y, cin):
    total = x + y + cin
    return total & 1, total >> 1


@pytest.mark.parametrize("a,b", list(itertools.product((0, 1), repeat=2)))
def test_half_adder_table(a, b):
    got = cells.get("detrak__ha_1").evaluate({"A": a, "B": b})
    assert got == {"SUM": (a + b) & 1, "COUT": (a + b) >> 1}


@pytest.mark.parametrize("x,y,cin", list(itertools.product((0, 1), repeat=3)))
def test_pa2_table(x, y, cin):
    # the paper's equations, evaluated with integers: carry = XY + (X + Y)CIN
    carry = 1 if (x * y + (x + y) * cin) > 0 else 0
    got = cells.get("detrak__pa2_1").evaluate({"X": x, "Y": y, "CIN": cin})
    assert got == {"COUT": carry, "SUM": 1 - carry}
    assert carry == exact_adder(x, y, cin)[1]


def read_rows(path, width):
    rows = []
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            rows.append(tuple(int(w) for w in line.split()[:width]))
    return rows


def test_pa2_error_list_matches_the_hand_derived_one():
    errors = cells.adder_errors(cells.get("detrak__pa2_1"))
    got = [(v["X"], v["Y"], v["CIN"], o["SUM"], o["COUT"], exact, d) for v, o, exact, d in errors]
    assert got == read_rows(CASES / "cells" / "pa2_errors.txt", 7)


def test_pa2_error_list_differs_from_the_paper_in_one_vector():
    ours = {(v["X"], v["Y"], v["CIN"]) for v, _, _, _ in cells.adder_errors(cells.get("detrak__pa2_1"))}
    paper = set(read_rows(CASES / "cells" / "pa2_errors_paper.txt", 3))
    assert ours & paper == {(0, 0, 0)}
    assert ours - paper == {(1, 1, 1)} and paper - ours == {(1, 0, 1)}


def test_half_adder_has_no_adder_errors():
    assert cells.adder_errors(cells.get("detrak__ha_1")) == []


def test_adder_errors_refuse_a_cell_without_carry():
    with pytest.raises(ValueError, match="not an adder"):
        cells.adder_errors(cells.get("detrak__inv_1"))


def test_adder_errors_refuse_a_missing_level():
    cell = cells.get("detrak__ha_1")
    with pytest.raises(ValueError, match="no logic level"):
        cells.adder_errors(cell, lambda vector: {"SUM": None, "COUT": 0})


# DC levels: 10% of the rail

def test_level_inside_and_just_outside_the_rails():
    assert dclogic.level(0.541, 0.6) == 1          # 90.2% of 0.6 V
    assert dclogic.level(0.539, 0.6) is None       # 89.8%
    assert dclogic.level(0.059, 0.6) == 0          # 9.8%
    assert dclogic.level(0.061, 0.6) is None       # 10.2%


def test_level_refuses_a_garbled_number():
    with pytest.raises(dclogic.LogicError):
        dclogic.level(float("nan"), 0.6)


def half_adder_volts(sum_high=0.59, cout_low=0.01):
    # measured volts in truth-table order A, B = 00, 01, 10, 11
    return [{"COUT": cout_low, "SUM": 0.01}, {"COUT": 0.01, "SUM": sum_high},
            {"COUT": 0.01, "SUM": 0.59}, {"COUT": 0.59, "SUM": 0.01}]


def test_one_vector_inside_passes_and_one_just_outside_fails():
    cell = cells.get("detrak__ha_1")
    good = dclogic.levels(cell, half_adder_volts(sum_high=0.545), 0.6)
    assert dclogic.mismatches(good) == []
    bad = dclogic.levels(cell, half_adder_volts(sum_high=0.535), 0.6)
    assert [(v, got) for v, _, got in dclogic.mismatches(bad)] == [({"A": 0, "B": 1}, {"COUT": 0, "SUM": None})]


def test_levels_refuse_a_short_table():
    with pytest.raises(dclogic.LogicError, match="3 measured vectors"):
        dclogic.levels(cells.get("detrak__ha_1"), half_adder_volts()[:3], 0.6)


def test_read_refuses_missing_and_garbled_data(tmp_path):
    cell = cells.get("detrak__ha_1")
    with pytest.raises(dclogic.LogicError, match="no data"):
        dclogic.read(tmp_path / "none.dat", cell, 0.6)
    garbled = tmp_path / "vmin.dat"
    garbled.write_text("v-sweep v(vpwr)\n0.6 0.6\n")
    with pytest.raises(dclogic.LogicError, match="columns"):
        dclogic.read(garbled, cell, 0.6)


# cut columns side by side: the pads of one row move apart (li.3 along the row)

def pad_forms(pads):
    return {(pad["column"], pad["row"]): pad["variant"] for pad in pads}


def test_adjacent_cut_columns_route_with_their_pads_moved_apart():
    # on the first template these two columns could not be routed at all
    template = Template()
    placement = json.loads((CASES / "solver" / "adjacent_cut_columns.json").read_text())
    model = route.RouteModel("adjacent_cut_columns", placement, template, {"A": 1, "B": 1, "Y": 1})
    engine = solver(10.0)
    assert engine.StatusName(engine.Solve(model.model)) in ("OPTIMAL", "FEASIBLE")
    forms = pad_forms(model.result(engine)["pads"])
    for row in ("lower", "upper"):
        assert (forms[0, row], forms[1, row]) == ("tl", "tr")


@pytest.mark.parametrize("kept, status", [(True, "INFEASIBLE"), (False, "FEASIBLE")])
def test_pad_li1_conflict_forbids_pads_that_poly2_allows(monkeypatch, kept, status):
    # a centred tall pad and a tall pad moved right in the next column keep poly.2
    # (0.21 um) but leave their li1 0.15 um apart, under li.3
    from detrak.solve import rules as conflicts
    from detrak.solve.geometry import relation
    template = Template()
    line, right = template.gate_line(0), template.gate_line(1)
    assert relation(template.pad_poly(line, "lower", "t"), template.pad_poly(right, "lower", "tr"),
                    template.rule["poly.2"], template.rule["poly.1a"]) == "apart"
    assert relation(template.pad_li1(line, "lower", "t"), template.pad_li1(right, "lower", "tr"),
                    template.li_s, template.li_w) != "apart"
    if not kept:
        monkeypatch.setattr(conflicts, "ROUTING", tuple(
            rule for rule in conflicts.ROUTING if rule.__name__ != "gate_pad_li1_spacing"))
    placement = json.loads((CASES / "solver" / "adjacent_cut_columns.json").read_text())
    model = route.RouteModel("adjacent_cut_columns", placement, template, {"A": 1, "B": 1, "Y": 1})
    model.model.Add(model.pad_variant[0, "lower", "t"] == 1)
    model.model.Add(model.pad_variant[1, "lower", "tr"] == 1)
    model.model.ClearObjective()
    engine = solver(30.0)
    found = engine.StatusName(engine.Solve(model.model))
    assert found.replace("OPTIMAL", "FEASIBLE") == status


def test_a_net_between_two_cut_columns_is_given_room_to_cross():
    # On the first template four sites were INFEASIBLE because neighbouring cut columns
    # had no pad positions. Now they have (previous test), but Y between them could then
    # cross the channel only in met1, and placement asks every crossing net for a line
    # free of pads in each contact row.
    template = Template()
    schematic = netlist.read(CASES / "solver" / "detrak__tgpair.spice", None, bodies=("VGND", "VPWR"))
    with pytest.raises(SolveError, match="detrak__tgpair: placement INFEASIBLE"):
        solve(schematic, template, {p: 1 for p in ("A", "B", "S", "SB", "T", "TB", "Y")}, max_sites=4)


def test_three_cut_columns_side_by_side_leave_the_middle_no_pad():
    # the middle column's pads would have to move both ways at once
    template = Template()
    schematic = netlist.read(CASES / "solver" / "detrak__tgtriple.spice", None, bodies=("VGND", "VPWR"))
    pins = {p: 1 for p in ("A", "B", "S", "SB", "T", "TB", "U", "UB")}
    with pytest.raises(SolveError, match="detrak__tgtriple: placement INFEASIBLE"):
        solve(schematic, template, pins, max_sites=5)


def test_a_two_gate_multiplexer_fits_two_columns():
    # on the first template it fitted only with both columns straight; now its columns
    # may also be cut columns with their pads moved apart
    template = Template()
    schematic = netlist.read(CASES / "solver" / "detrak__tgmux.spice", None, bodies=("VGND", "VPWR"))
    report = solve(schematic, template, {p: 1 for p in ("A", "B", "S", "SB", "Y")}, max_sites=4)
    assert report["placement"]["columns"] == 2
    assert report["routing_solve"]["status"] in ("OPTIMAL", "FEASIBLE")


def test_dc_levels_agree_with_an_operating_point(tmp_path):
    import shutil
    from detrak import spice
    extracted = ROOT / "build" / "extracted" / "detrak__ha_1.spice"
    assert extracted.is_file(), "run signoff extract first"
    table = dclogic.run("detrak__ha_1", "tt_025C_0v60", folder=tmp_path / "table")
    vector, _, got, volts = table[2]
    assert vector == {"A": 1, "B": 0}
    folder = tmp_path / "op"
    folder.mkdir()
    (folder / "header.spice").write_text(spice.header(spice.corner("tt_025C_0v60")))
    shutil.copy(extracted, folder / "cell.spice")
    found = spice.values(spice.run((CASES / "dclogic" / "ha_op.sp").read_text(), folder, "op"))
    assert volts["SUM"] == pytest.approx(found["sum_v"], abs=1e-4)
    assert volts["COUT"] == pytest.approx(found["cout_v"], abs=1e-4)
    assert got == {"COUT": 0, "SUM": 1}
    assert found["sum_v"] > 0.54 and found["cout_v"] < 0.06
