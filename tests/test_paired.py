"""Placement of cells whose gates are paired: one gate net in both strips of every
column, starting from the schematic's order of devices."""

from pathlib import Path

import pytest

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
