import json
from pathlib import Path

import pytest
from ortools.sat.python import cp_model

from detrak import netlist
from detrak.solve import construct, place
from detrak.solve import rules as conflicts
from detrak.solve.check import kind_of, recording
from detrak.solve.geometry import Template, relation
from detrak.solve.route import RouteModel

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "solver"
ROWS = ("lower", "upper")


@pytest.fixture(scope="module")
def template():
    return Template()


@pytest.fixture(scope="module")
def half_adder(template):
    case = json.loads((CASES / "ha_placement.json").read_text())
    return RouteModel(case["cell"], case["placement"], template, case["pins"])


@pytest.fixture(scope="module")
def placer(template):
    # the placement model records no spans of its own, so each rule is wrapped to record one
    ranges = {}

    def spanned(rule):
        def step(ctx):
            with recording(ctx.model, ranges, rule.__name__):
                return rule(ctx)
        step.__name__ = rule.__name__
        return step

    nand = netlist.read(CASES / "detrak__nand2.spice", None)
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(conflicts, "PLACEMENT", tuple(spanned(rule) for rule in conflicts.PLACEMENT))
        model = place.PlacementModel(nand.name, place.fingers(nand, template), template)
    return model, ranges


def indices(ranges, name):
    return [index for first, end in ranges[name] for index in range(first, end)]


def clauses(model, ranges, name):
    """Each bool_or of a rule as a set of literal refs, an enforcement literal negated."""
    proto = model.Proto()
    found = []
    for index in indices(ranges, name):
        constraint = proto.constraints[index]
        if kind_of(constraint) == "bool_or":
            negated = [-ref - 1 for ref in constraint.enforcement_literal]
            found.append(frozenset(list(constraint.bool_or.literals) + negated))
    return found


def refs(constraint):
    kind = kind_of(constraint)
    found = list(constraint.enforcement_literal)
    found += list(constraint.linear.vars) if kind == "linear" else list(getattr(constraint, kind).literals)
    return {ref if ref >= 0 else -ref - 1 for ref in found}


def separation(a, b):
    gx, gy = a.gap(b)
    return max(gx, gy)


# gate_pad_spacing

def test_pads_in_different_rows_keep_poly2_in_every_form(template):
    t = template
    line, right = t.gate_line(0), t.gate_line(1)
    pairs = [(a, b) for a in t.PAD_VARIANTS for b in t.PAD_VARIANTS]
    own = min(separation(t.pad_poly(line, "lower", a), t.pad_poly(line, "upper", b)) for a, b in pairs)
    across = min(separation(t.pad_poly(line, row, a), t.pad_poly(right, other, b))
                 for row, other in (("lower", "upper"), ("upper", "lower")) for a, b in pairs)
    assert own == across == 350
    assert own >= t.rule["poly.2"] == 210
    # in one row of neighbouring columns most forms do come too close
    same_row = min(separation(t.pad_poly(line, "lower", a), t.pad_poly(right, "lower", b)) for a, b in pairs)
    assert same_row == 130 < t.rule["poly.2"]


def test_pad_poly_apart_wherever_pad_li1_is_apart_and_not_the_reverse(template):
    t = template
    line, right = t.gate_line(0), t.gate_line(1)
    for row in ROWS:
        poly = {(a, b) for a in t.PAD_VARIANTS for b in t.PAD_VARIANTS
                if relation(t.pad_poly(line, row, a), t.pad_poly(right, row, b), t.rule["poly.2"],
                            t.rule["poly.1a"]) == "apart"}
        li1 = {(a, b) for a in t.PAD_VARIANTS for b in t.PAD_VARIANTS
               if relation(t.pad_li1(line, row, a), t.pad_li1(right, row, b), t.li_s, t.li_w) == "apart"}
        assert li1 == {("tl", "tr")}
        assert poly == {("tl", "tr"), ("tl", "t"), ("t", "tr")}
        assert li1 < poly
    gap = t.pad_li1(line, "lower", "tl").gap(t.pad_li1(right, "lower", "tr"))[0]
    assert gap == t.li_s == 170


@pytest.mark.parametrize("model_kind", ["placement", "routing"])
def test_every_gate_pad_spacing_clause_is_a_gate_pad_li1_spacing_clause(placer, half_adder, model_kind):
    if model_kind == "placement":
        model, ranges = placer[0].model, placer[1]
        columns = placer[0].columns
    else:
        model, ranges = half_adder.model, half_adder.ranges
        columns = half_adder.columns
    poly = clauses(model, ranges, "gate_pad_spacing")
    li1 = clauses(model, ranges, "gate_pad_li1_spacing")
    assert len(poly) == len(indices(ranges, "gate_pad_spacing"))
    assert len(li1) == len(indices(ranges, "gate_pad_li1_spacing"))
    # thirteen of sixteen pairs of forms in each row of neighbouring columns, none across rows
    assert len(poly) == len(set(poly)) == 13 * 2 * (columns - 1)
    assert len(li1) == 15 * 2 * (columns - 1)
    assert set(poly) < set(li1)
    # with gate_pad_li1_spacing gone no other rule of the model holds these clauses
    others = {clause for rule in (conflicts.PLACEMENT if model_kind == "placement" else conflicts.ROUTING)
              if rule.__name__ not in ("gate_pad_spacing", "gate_pad_li1_spacing")
              for clause in clauses(model, ranges, rule.__name__)}
    assert not set(poly) & others


def test_the_router_reads_the_same_pad_pairs_without_gate_pad_spacing(half_adder, monkeypatch):
    def pairs():
        found = construct.Router(half_adder).pad_pairs
        return {key: set(others) for key, others in found.items()}

    full = pairs()
    monkeypatch.setitem(half_adder.table, "gate_pad_spacing", [])
    assert pairs() == full
    monkeypatch.undo()
    monkeypatch.setitem(half_adder.table, "gate_pad_li1_spacing", [])
    fewer = pairs()
    assert fewer != full
    assert all(fewer.get(key, set()) <= others for key, others in full.items())


# met1_landing_spacing

def landing_can_break(route_model, keep):
    """Status of a model of the constraints keep together with 'some clause of
    met1_landing_spacing is broken': INFEASIBLE when keep implies every clause."""
    source = route_model.model.Proto()
    local = route_model.model.Clone()
    proto = local.Proto()
    proto.clear_objective()
    proto.clear_solution_hint()
    proto.constraints.clear()
    for index in keep:
        proto.constraints.append(source.constraints[index])

    def literal(ref):
        return local.GetBoolVarFromProtoIndex(ref) if ref >= 0 else local.GetBoolVarFromProtoIndex(-ref - 1).Not()

    broken = []
    for index in indices(route_model.ranges, "met1_landing_spacing"):
        clause = source.constraints[index]
        assert kind_of(clause) == "bool_or" and not list(clause.enforcement_literal)
        flag = local.NewBoolVar(f"broken_{index}")
        local.AddBoolAnd([literal(ref).Not() for ref in clause.bool_or.literals]).OnlyEnforceIf(flag)
        broken.append(flag)
    local.AddBoolOr(broken)
    engine = cp_model.CpSolver()
    engine.parameters.num_workers = 1
    engine.parameters.max_deterministic_time = 20
    # presolve takes longer than the search on these models
    engine.parameters.cp_model_presolve = False
    return engine.StatusName(engine.Solve(local))


@pytest.fixture(scope="module")
def met1_parts(half_adder):
    """Constraint indices of the model: via -> m1, m1_busy as the sum of m1 (with the
    constant that stands for a variable outside a window), and met1_neighbour_nodes."""
    model = half_adder
    proto = model.model.Proto()
    via = {literal.Index() for literal in model.via.values()}
    allowed = via | {literal.Index() for table in (model.m1, model.m1_busy) for literal in table.values()}
    kept = [index for index in indices(model.ranges, "variables") if refs(proto.constraints[index]) <= allowed]
    implications = [index for index in kept if set(proto.constraints[index].enforcement_literal) & via]
    return kept, implications, indices(model.ranges, "met1_neighbour_nodes")


def test_met1_landing_spacing_is_implied_by_met1_neighbour_nodes_and_via_to_m1(half_adder, met1_parts):
    kept, implications, neighbours = met1_parts
    windowed = [key for key, literal in half_adder.via.items() if literal is not half_adder.false]
    assert len(implications) == len(windowed)
    assert indices(half_adder.ranges, "met1_landing_spacing")
    assert landing_can_break(half_adder, kept + neighbours) == "INFEASIBLE"


def test_met1_landing_spacing_is_not_implied_without_either_part(half_adder, met1_parts):
    kept, implications, neighbours = met1_parts
    assert landing_can_break(half_adder, kept) in ("OPTIMAL", "FEASIBLE")
    rest = [index for index in kept if index not in set(implications)]
    assert landing_can_break(half_adder, rest + neighbours) in ("OPTIMAL", "FEASIBLE")


def test_every_landing_pair_is_a_met1_neighbour_pair(half_adder):
    table = half_adder.table
    neighbours = {frozenset(entry[1:]) for entry in table["met1_neighbour_nodes"]}
    landings = {frozenset(entry[1:]) for entry in table["met1_landing_spacing"]}
    assert landings == neighbours
    # each neighbour pair is a landing pair in both directions
    assert len(table["met1_landing_spacing"]) == 2 * len(table["met1_neighbour_nodes"])


def test_the_router_sees_a_landing_conflict_without_the_entries_but_prices_it_lower(half_adder, monkeypatch):
    def conflict_of(router, node, other, nets):
        router._reset()
        router.history, router.present = {}, 100
        router.li[node] = {nets[1]: 1}
        router.m1[node] = {nets[1]: 1}
        router.vias[node] = {nets[1]: 1}
        router.m1[other] = {nets[0]: 1}
        places, found = router._conflicts()
        del router.vias[node], router.m1[node]
        return places, found, router._via_price(node, nets[1]) + router._m1_price(node, nets[1])

    node, other = half_adder.table["met1_landing_spacing"][0][1:]
    nets = sorted(half_adder.nets)[:2]
    places, found, price = conflict_of(construct.Router(half_adder), node, other, nets)
    assert ("via", node) in places and ("m1", node) in places
    assert price >= 2 * 100
    monkeypatch.setitem(half_adder.table, "met1_landing_spacing", [])
    places, found_less, price = conflict_of(construct.Router(half_adder), node, other, nets)
    assert ("via", node) not in places and ("m1", node) in places
    assert found_less == found == set(nets)
    assert 100 <= price < 2 * 100


def test_without_the_landing_entries_the_router_gives_the_half_adder_no_hint(half_adder, monkeypatch):
    # the half adder of the build loses its hint the same way, so CP-SAT starts the
    # pin-access stage without one
    full = construct.Router(half_adder).route()
    assert full.conflicts == 0
    monkeypatch.setitem(half_adder.table, "met1_landing_spacing", [])
    less = construct.Router(half_adder).route()
    assert less.rounds == construct.ROUNDS and less.conflicts > 0


# access rail clearance

def test_no_landing_of_a_usable_track_comes_within_m12_of_a_rail(template):
    t = template
    rails = t.rails(t.cell_width(4)).values()
    least = min(separation(t.met1_landing(line, track), rail)
                for line in t.lines(t.cell_width(4)) for track in t.tracks for rail in rails)
    assert least == 155 and t.m1_s == 140
    assert t.met1_landing(3, 1).height == 230 and t.track_ys[1] == 510
    # a landing on a rail track would be refused
    for track in (0, len(t.track_ys) - 1):
        assert track not in t.tracks
        assert any(relation(t.met1_landing(3, track), rail, t.m1_s, t.m1_w) != "apart" for rail in rails)


def test_every_window_node_of_a_pin_is_an_access_candidate(half_adder):
    model = half_adder
    offered = {(node, net) for net in model.pins for node in model.window[net]}
    assert set(model.access) == offered
    assert {node[1] for node, _ in model.access} == set(model.template.tracks)
