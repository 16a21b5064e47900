from pathlib import Path

import pytest

from detrak import cells, layout, netlist, rules as rule_table, structures
from detrak.solve import SolveError, solve
from detrak.solve.geometry import Template
from detrak.solve.place import crossing_supplies

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def template():
    return Template()


@pytest.fixture(scope="module")
def built(template):
    # solved here rather than read from the build, so that the test follows the code
    report, _ = structures.build("detrak__feedback", rule_table.load(), template)
    cell = cells.Cell("detrak__feedback", "logic", ("A",), {}, ("VGND", "VPWR"))
    return report, layout.solved(report, template, cell)


def components(drawn):
    """Groups of li1 and met1 rectangles that touch, joined through mcon, whatever their labels;
    returns the (layer, rect, net) pieces and the group finder."""
    pieces = [(layer, rect, net) for layer in ("li1", "met1") for rect, net in drawn.shapes.get(layer, [])]
    parent = list(range(len(pieces)))

    def find(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    def meets(a, b):
        gx, gy = a.gap(b)
        return gx <= 0 and gy <= 0 and (gx < 0 or gy < 0)

    for i, (layer_a, a, _) in enumerate(pieces):
        for j in range(i + 1, len(pieces)):
            layer_b, b, _ = pieces[j]
            if layer_a == layer_b and meets(a, b):
                parent[find(i)] = find(j)
    for cut in drawn.of("mcon"):
        touched = [i for i, (_, rect, _) in enumerate(pieces) if cut.inside(rect)]
        for i in touched[1:]:
            parent[find(i)] = find(touched[0])
    return pieces, find


def test_supplies_away_from_their_rail_are_found():
    assert crossing_supplies([("n", "VGND"), ("p", "VPWR"), ("n", "X")]) == []
    assert crossing_supplies([("n", "VPWR"), ("p", "VPWR")]) == ["VPWR"]
    assert crossing_supplies([("p", "VGND"), ("n", "VPWR")]) == ["VGND", "VPWR"]


def piece_of(pieces, layer, shape):
    found = [i for i, (kind, rect, _) in enumerate(pieces) if kind == layer and rect == shape]
    assert found, f"no {layer} shape {shape} in the layout"
    return found[0]


def test_every_net_is_one_piece_and_every_piece_one_net(built):
    _, drawn = built
    pieces, find = components(drawn)
    nets_of, pieces_of = {}, {}
    for i, (_, _, net) in enumerate(pieces):
        nets_of.setdefault(find(i), set()).add(net)
        pieces_of.setdefault(net, set()).add(find(i))
    assert all(len(nets) == 1 for nets in nets_of.values()), [n for n in nets_of.values() if len(n) > 1]
    assert all(len(found) == 1 for found in pieces_of.values()), {n: len(f) for n, f in pieces_of.items()}


def test_far_supply_terminals_reach_their_own_rail_only(template, built):
    report, drawn = built
    pieces, find = components(drawn)
    rails = {net: piece_of(pieces, "li1", shape) for net, shape in template.li1_rails(drawn.width).items()}
    far = [c for c in report["routing"]["contacts"] if c["net"] in ("VGND", "VPWR") and not c["rail"]]
    assert sorted((c["strip"], c["net"]) for c in far) == [("n", "VPWR"), ("p", "VGND")]
    for contact in far:
        own = piece_of(pieces, "li1", template.contact_li1(contact["strip"], contact["width"], contact["line"], False))
        other = "VGND" if contact["net"] == "VPWR" else "VPWR"
        assert find(own) == find(rails[contact["net"]]), contact
        assert find(own) != find(rails[other]), contact


def test_far_supply_contacts_stop_short_of_the_other_rail(template, built):
    report, _ = built
    for contact in report["routing"]["contacts"]:
        shape = template.contact_li1(contact["strip"], contact["width"], contact["line"], contact["rail"])
        if contact["strip"] == "n" and contact["net"] == "VPWR":
            assert shape.y0 >= template.n_li_floor
        if contact["strip"] == "p" and contact["net"] == "VGND":
            assert shape.y1 <= template.p_li_ceiling


def test_a_far_supply_with_no_contact_on_its_rail_stops_the_solve(template):
    schematic = netlist.read(ROOT / "tests" / "cases" / "solver" / "detrak__norail.spice", None,
                             bodies=("VGND", "VPWR"))
    with pytest.raises(SolveError, match="VPWR has a terminal away from its rail and no contact on the rail"):
        solve(schematic, template, {"A": 1, "Y": 1})


def test_a_gate_on_a_supply_stops_the_solve(template):
    schematic = netlist.read(ROOT / "tests" / "cases" / "solver" / "detrak__gatetie.spice", None,
                             bodies=("VGND", "VPWR"))
    with pytest.raises(SolveError, match="XNT has its gate on VPWR"):
        solve(schematic, template, {"A": 1, "Y": 1})
