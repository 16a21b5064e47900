import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from detrak import netlist
from detrak.solve import SolveError, check, construct, first_hint, solve
from detrak.solve.geometry import Template
from detrak.solve.route import RouteModel

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "solver"


@pytest.fixture(scope="module")
def template():
    return Template()


def half_adder(template, pins=None):
    case = json.loads((CASES / "ha_placement.json").read_text())
    return RouteModel(case["cell"], case["placement"], template, pins or case["pins"])


@pytest.fixture(scope="module")
def routed(template):
    model = half_adder(template)
    return model, construct.Router(model).route()


def drawn(routing, kind):
    found = {}
    for (net, _), path in routing.paths.items():
        for vertex in path:
            if vertex[0] == kind:
                found.setdefault(vertex[1], set()).add(net)
    return found


def test_nets_that_meet_at_first_are_separated_by_negotiation(template, routed):
    first = construct.Router(half_adder(template), rounds=1).route()
    assert first.conflicts > 0
    _, routing = routed
    assert routing.conflicts == 0 and routing.rounds > 1
    assert all(len(nets) == 1 for nets in drawn(routing, "li").values())


def test_neighbouring_lines_of_one_track_carry_one_net(routed):
    model, routing = routed
    li = drawn(routing, "li")
    pairs = [entry for entry in model.table["li1_neighbour_nodes"]]
    assert pairs
    for _, a, b in pairs:
        if a in li and b in li:
            assert li[a] == li[b], (a, b, li[a], li[b])


def test_the_table_alone_makes_neighbouring_lines_a_conflict(template):
    model = half_adder(template)
    router = construct.Router(model)
    node, other = next(entry[1:] for entry in model.table["li1_neighbour_nodes"]
                       if entry[1] not in router.fixed and entry[2] not in router.fixed)
    nets = sorted(model.nets)[:2]
    router._reset()
    router.history, router.present = {}, 100
    router.li[node] = {nets[0]: 1}
    assert router._li_price(other, nets[1]) >= 100
    model.table["li1_neighbour_nodes"] = []
    router = construct.Router(model)
    router._reset()
    router.history, router.present = {}, 100
    router.li[node] = {nets[0]: 1}
    assert router._li_price(other, nets[1]) < 100


def test_no_routing_is_reported_as_such(template):
    # eleven access tracks cannot exist in ten usable tracks
    model = half_adder(template, {"A": 11, "B": 2, "COUT": 1, "SUM": 1})
    assert construct.Router(model).route() is None
    values, about = first_hint(model)
    assert values is None and about["result"].startswith("no routing")


def test_a_hint_with_one_broken_constraint_is_named(template, routed):
    model, routing = routed
    values = check.values_of(model.model, construct.assignment(model, routing))
    assert check.report(model.model, values, model.ranges) == []
    # a li1 node of A beside a diffusion contact of another net
    entry = next(e for e in model.table["li1_fixed_shapes"]
                 if e[2] not in (None, "A") and e[3] is None and (e[1], "A") in model.use
                 and model.use[e[1], "A"] is not model.false and values[model.use[e[1], "A"].Index()] == 0)
    values[model.use[entry[1], "A"].Index()] = 1
    values[model.busy[entry[1]].Index()] = 1
    rules = {rule for rule, _, _ in check.report(model.model, values, model.ranges)}
    assert "li1_fixed_shapes" in rules


def test_a_broken_hint_is_a_router_fault_and_the_stage_runs_without_it(template, monkeypatch):
    real = construct.assignment

    def broken(model, routing):
        values = real(model, routing)
        values[model.busy[model.nodes[0]]] = 1 - values[model.busy[model.nodes[0]]]
        return values
    monkeypatch.setattr(construct, "assignment", broken)
    inverter = netlist.read(ROOT / "cells" / "detrak__inv_1.spice", None)
    report = solve(inverter, template, {"A": 2, "Y": 1}, max_sites=3)
    first = report["routing_stages"][0]
    assert first["router"]["result"].startswith("router fault") and "variables" in first["router"]["result"]
    assert first["hint"] is None and first["status"] in ("OPTIMAL", "FEASIBLE")


def test_the_router_hint_leads_both_stages(template):
    inverter = netlist.read(ROOT / "cells" / "detrak__inv_1.spice", None)
    report = solve(inverter, template, {"A": 2, "Y": 1}, max_sites=3)
    stages = report["routing_stages"]
    assert [stage["hint"] for stage in stages] == ["router", "pin access"]
    assert all(stage["status"] in ("OPTIMAL", "FEASIBLE") for stage in stages)
    assert stages[0]["router"]["result"] == "hint"


ROUTE = """
import json, sys
from detrak.solve.geometry import Template
from detrak.solve.route import RouteModel
from detrak.solve import construct
case = json.load(open(sys.argv[1]))
model = RouteModel(case["cell"], case["placement"], Template(), case["pins"])
routing = construct.Router(model).route()
print(json.dumps([sorted((f"{net}/{index}", path) for (net, index), path in routing.paths.items()),
                  sorted(map(list, routing.pads.items())), routing.rounds]))
"""


def test_same_routing_under_two_string_hashes():
    found = []
    for seed in ("1", "977"):
        done = subprocess.run([sys.executable, "-c", ROUTE, str(CASES / "ha_placement.json")], cwd=ROOT,
                              capture_output=True, text=True, env=os.environ | {"PYTHONHASHSEED": seed})
        assert done.returncode == 0, done.stderr
        found.append(done.stdout)
    assert found[0] == found[1]


def test_an_empty_netlist_stops_the_solve(template, tmp_path):
    path = tmp_path / "detrak__empty.spice"
    path.write_text(".subckt detrak__empty A Y VGND VPWR\n.ends\n")
    with pytest.raises(SolveError, match="no transistors"):
        solve(netlist.read(path, None, bodies=("VGND", "VPWR")), template, {"A": 1, "Y": 1})


def test_a_garbled_netlist_is_refused(tmp_path):
    path = tmp_path / "detrak__garbled.spice"
    path.write_text(".subckt detrak__garbled A Y VGND VPWR\nXN Y A VGND sky130_fd_pr__nfet_01v8_lvt w=0.42\n.ends\n")
    with pytest.raises(netlist.NetlistError):
        netlist.read(path, None, bodies=("VGND", "VPWR"))


def test_an_unknown_conflict_entry_stops_the_router(template):
    model = half_adder(template)
    model.table["li1_neighbour_nodes"].append(("nokind", (1, 1)))
    with pytest.raises(construct.ConstructError, match="unknown conflict entry"):
        construct.Router(model)


def test_a_conflict_left_out_of_the_model_is_left_out_of_the_router(template, monkeypatch):
    from detrak.solve import rules as conflicts
    monkeypatch.setattr(conflicts, "ROUTING", tuple(rule for rule in conflicts.ROUTING
                                                    if rule.__name__ != "li1_neighbour_nodes"))
    model = half_adder(template)
    assert "li1_neighbour_nodes" not in model.table
    assert construct.Router(model).li_pairs == {}


def test_a_conflict_that_writes_no_table_entry_stops_the_model(template, monkeypatch):
    from detrak.solve import rules as conflicts
    from detrak.solve.route import RoutingError

    def unpriced(ctx):
        return 0
    monkeypatch.setattr(conflicts, "ROUTING", conflicts.ROUTING + (unpriced,))
    with pytest.raises(RoutingError, match="unpriced wrote nothing into the conflict table"):
        half_adder(template)


def test_one_broken_access_constraint_is_the_whole_report(routed):
    model, routing = routed
    values = check.values_of(model.model, construct.assignment(model, routing))
    # an access point on li1 that its net draws breaks at most the clearance and the choice
    # of a sink; each report reads the whole model, so those points are tried first
    drawn = [literal for (node, net), literal in sorted(model.access.items())
             if values[model.use[node, net].Index()]]
    first = {literal.Index() for literal in drawn}
    for literal in drawn + [literal for literal in model.access.values() if literal.Index() not in first]:
        if values[literal.Index()]:
            continue
        values[literal.Index()] = 1
        report = check.report(model.model, values, model.ranges)
        values[literal.Index()] = 0
        if len(report) == 1:
            assert report[0][0] == "access"
            return
    pytest.fail("no access point whose flip breaks exactly one constraint")
