"""Placement of cells whose gates are paired: one gate net in both strips of every
column, starting from the schematic's order of devices."""

from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from detrak import netlist
from detrak.solve import SolveError, solve
from detrak.solve import place, rules
from detrak.solve.geometry import Template

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "solver"


@pytest.fixture(scope="module")
def template():
    return Template()


def case(name):
    return netlist.read(CASES / f"{name}.spice", None)


def columns_of(placed):
    return [column for _, _, _, _, column in placed]


def test_a_chain_in_schematic_order_shares_every_contact(template):
    nand = case("detrak__nand2")
    placed, used = place.schematic_order(nand.devices, place.fingers(nand, template))
    assert used == 2 and columns_of(placed) == [0, 1]
    for (n1, p1, xn1, xp1, _), (n2, p2, xn2, xp2, _) in zip(placed, placed[1:]):
        assert n1.sides(xn1)[1] == n2.sides(xn2)[0]
        assert p1.sides(xp1)[1] == p2.sides(xp2)[0]
    assert [(n.gate, p.gate) for n, p, *_ in placed] == [("A", "A"), ("B", "B")]


def test_pairs_that_share_nothing_stand_the_diffusion_gap_apart(template):
    pair = case("detrak__nand2pair")
    gap = rules.diffusion_gap(template)
    assert gap == 2
    placed, used = place.schematic_order(pair.devices, place.fingers(pair, template), gap)
    assert columns_of(placed) == [0, 1, 4, 5] and used == 6
    placed, used = place.schematic_order(pair.devices, place.fingers(pair, template), 1)
    assert columns_of(placed) == [0, 1, 3, 4] and used == 5


def test_unequal_gates_cannot_be_paired(template):
    odd = case("detrak__unequal")
    with pytest.raises(place.PlacementError, match="gates B have unequal numbers"):
        place.schematic_order(odd.devices, place.fingers(odd, template))
    with pytest.raises(place.PlacementError, match="gates B have unequal numbers"):
        place.PlacementModel(odd.name, place.fingers(odd, template), template, paired=True)
    with pytest.raises(SolveError, match="gates B have unequal numbers"):
        solve(odd, template, {}, paired=True)


def test_paired_solve_improves_on_the_schematic_order(template):
    pair = case("detrak__nand2pair")
    report = solve(pair, template, {"A": 2, "B": 2, "C": 2, "D": 2, "Y": 2, "Z": 2}, paired=True)
    assert report["placement_solve"]["hint_columns"] == 6
    placement = report["placement"]
    # the second NAND2 turned round shares the supplies: four columns, no gap
    assert placement["columns"] == 4
    gates = {}
    for f in placement["fingers"]:
        gates.setdefault(f["column"], {})[f["kind"]] = f["gate"]
    assert all(set(sides) == {"n", "p"} and sides["n"] == sides["p"] for sides in gates.values())


def test_unpaired_cells_get_no_schematic_hint(template):
    nand = case("detrak__nand2")
    model = place.PlacementModel(nand.name, place.fingers(nand, template), template)
    assert model.hint_schematic(nand.devices).startswith("none: the gates are not paired")


def test_a_schematic_order_wider_than_the_model_is_no_hint(template):
    pair = case("detrak__nand2pair")
    model = place.PlacementModel(pair.name, place.fingers(pair, template), template, max_sites=6, paired=True)
    assert model.columns == 4
    assert model.hint_schematic(pair.devices) == ("none: the schematic order needs 6 columns, over the 4 "
                                                 "of the model")


def test_pairs_of_unequal_widths_share_no_contact(template):
    nand = case("detrak__nand2_widths")
    placed, used = place.schematic_order(nand.devices, place.fingers(nand, template))
    assert columns_of(placed) == [0, 3] and used == 4


def solved(model):
    engine = cp_model.CpSolver()
    engine.parameters.num_workers = 1
    engine.parameters.max_deterministic_time = 5.0
    return engine.StatusName(engine.Solve(model))


def finger(model, device):
    return next(f for f in model.fingers if f.device == device)


@pytest.mark.parametrize("paired, status", [(False, "OPTIMAL"), (True, "INFEASIBLE")])
def test_paired_columns_hold_one_gate_in_both_strips(template, paired, status):
    nand = case("detrak__nand2")
    # the n device of A and the p device of B in one column: a cut gate
    model = place.PlacementModel(nand.name, place.fingers(nand, template), template, paired=paired)
    n, p = finger(model, "XNA"), finger(model, "XPB")
    model.model.AddBoolOr([model.at[n.index, 1, x] for x in (0, 1)])
    model.model.AddBoolOr([model.at[p.index, 1, x] for x in (0, 1)])
    assert solved(model.model) == status


@pytest.mark.parametrize("paired, status", [(False, "OPTIMAL"), (True, "INFEASIBLE")])
@pytest.mark.parametrize("full, empty", [("n", "p"), ("p", "n")])
def test_paired_columns_are_never_half_empty(template, paired, status, full, empty):
    nand = case("detrak__nand2")
    model = place.PlacementModel(nand.name, place.fingers(nand, template), template, paired=paired)
    model.model.Add(model.occupied[full, 0] == 1)
    model.model.Add(model.occupied[empty, 0] == 0)
    assert solved(model.model) == status


def test_the_hint_is_the_schematic_order(template):
    pair = case("detrak__nand2pair")
    model = place.PlacementModel(pair.name, place.fingers(pair, template), template, paired=True)
    assert model.hint_schematic(pair.devices) == 6
    hint = dict(zip(model.model.Proto().solution_hint.vars, model.model.Proto().solution_hint.values))
    assert len(hint) == len(model.model.Proto().variables)
    placed, _ = place.schematic_order(pair.devices, model.fingers)
    where = {}
    for n, p, xn, xp, column in placed:
        where[n.index] = (column, xn)
        where[p.index] = (column, xp)
    for (index, column, flip), literal in model.at.items():
        assert hint[literal.Index()] == int(where[index] == (column, flip)), (index, column, flip)


def test_a_paired_placement_that_fails_says_why_no_hint(template):
    pair = case("detrak__nand2pair")
    with pytest.raises(SolveError, match="placement INFEASIBLE; no hint: the schematic order needs 6 "
                                         "columns, over the 3 of the model"):
        solve(pair, template, {}, max_sites=5, paired=True)
