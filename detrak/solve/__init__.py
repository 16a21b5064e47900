"""Placement and routing of one cell, in sequence, with CP-SAT."""

import time

import ortools
from ortools.sat.python import cp_model

from . import check, construct
from .place import SEED, PlacementError, PlacementModel, fingers
from .route import RouteModel, RoutingError

PLACE_LIMIT = 20.0       # deterministic time units
ROUTE_LIMIT = 250.0      # a wiring with pin access is looked for within this
POLISH_LIMIT = 10.0      # then its wire is shortened, starting from it
ATTEMPTS = 12            # placements tried before the build gives up
PER_WIDTH = 3            # failed placements of one width before the cell widens

ACCEPTED = ("OPTIMAL", "FEASIBLE")


class SolveError(Exception):
    pass


def solver(limit):
    engine = cp_model.CpSolver()
    engine.parameters.num_workers = 1
    engine.parameters.random_seed = SEED
    engine.parameters.max_deterministic_time = limit
    engine.parameters.linearization_level = 1
    engine.parameters.optimize_with_core = True
    return engine


def route_solver(limit):
    """Routing searches for a feasible wiring first: no LP relaxation and no core."""
    engine = solver(limit)
    engine.parameters.linearization_level = 0
    engine.parameters.optimize_with_core = False
    engine.parameters.cp_model_probing_level = 0
    return engine


def run(model, limit, make=None):
    engine = (make or solver)(limit)
    status = engine.Solve(model)
    return engine, engine.StatusName(status)


def hint_all(model, value):
    """Every variable of a model hinted, any hint cleared first; value(index) gives the
    value of the variable of that index."""
    model.ClearHints()
    for index in range(len(model.Proto().variables)):
        model.AddHint(model.GetIntVarFromProtoIndex(index), value(index))


def first_hint(router):
    """The constructive router's wiring as values of every variable of the routing model,
    checked against every constraint of the model; (values or None, what happened)."""
    started = time.monotonic()
    builder = construct.Router(router)
    found = builder.route()
    about = {"rounds": found.rounds if found else 0, "wall_seconds": round(time.monotonic() - started, 1)}
    if found is None:
        return None, {**about, "result": f"no routing: {builder.failure}"}
    if found.conflicts:
        return None, {**about, "result": f"no routing: {found.conflicts} conflicts left after {found.rounds} rounds"}
    try:
        values = check.values_of(router.model, construct.assignment(router, found))
        broken = check.report(router.model, values, router.ranges)
    except check.CheckError as err:
        return None, {**about, "result": f"router fault: {err}"}
    if broken:
        rules = sorted({rule for rule, _, _ in broken})
        return None, {**about, "result": f"router fault: {len(broken)} constraints broken, of {', '.join(rules)}",
                      "broken": [text for _, _, text in broken[:5]]}
    return values, {**about, "result": "hint"}


def compare(router, values, engine):
    """Variables a stage changed from its hint, and the wire cost of hint and result."""
    changed = sum(1 for index, value in enumerate(values)
                  if engine.Value(router.model.GetIntVarFromProtoIndex(index)) != value)
    hinted = construct.wire_cost(router, lambda literal: values[literal.Index()])
    result = construct.wire_cost(router, lambda literal: engine.Value(literal))
    return {"changed": changed, "hint_cost": hinted, "result_cost": result}


def route_stages(router, limit, polish_limit):
    """Routing in two stages: any wiring that connects every net and gives every pin its
    access points, then the shortest. The first stage is hinted with the constructive
    router's wiring where that holds every constraint, and the second with the first
    stage's wiring. Returns (engine, stages); engine is None when the first stage finds
    no wiring, and the second stage's failure keeps the first stage's wiring."""
    stages = []
    model = router.model

    def stage(label, stage_limit, values, source):
        started = time.monotonic()
        engine, status = run(model, stage_limit, route_solver)
        entry = {**summary(engine, status, model.HasObjective()), "stage": label,
                 "wall_seconds": round(time.monotonic() - started, 1), "hint": source}
        if values is not None and status in ACCEPTED:
            entry.update(compare(router, values, engine))
        stages.append(entry)
        return engine, status

    model.ClearObjective()
    model.ClearHints()
    values, about = first_hint(router)
    if values is not None:
        hint_all(model, lambda index: values[index])
    engine, status = stage("pin access", limit, values, "router" if values is not None else None)
    stages[-1]["router"] = about
    if status not in ACCEPTED:
        return None, stages
    model.Minimize(router.objective)
    first = [engine.Value(model.GetIntVarFromProtoIndex(index)) for index in range(len(model.Proto().variables))]
    hint_all(model, lambda index: first[index])
    polished, polish_status = stage("shortest wiring", polish_limit, first, "pin access")
    if polish_status == "MODEL_INVALID":
        raise SolveError(f"{router.name}: shortest wiring MODEL_INVALID")
    if polish_status in ACCEPTED:
        return polished, stages
    # the wiring of the first stage stands
    return engine, stages


def summary(engine, status, objective=True):
    out = {"status": status, "deterministic_time": round(engine.deterministic_time, 3)}
    if objective and status in ACCEPTED:
        out["objective"] = engine.objective_value
        out["bound"] = engine.best_objective_bound
    return out


def solve(netlist, template, pins, max_sites=None, place_limit=PLACE_LIMIT,
          route_limit=ROUTE_LIMIT, attempts=ATTEMPTS, paired=False):
    """Place and route one cell; returns the solve report, raises SolveError. A cell
    with paired gates holds one gate net in both strips of every column, and its
    placement starts from the schematic's order of devices."""
    name = netlist.name
    polish_limit = POLISH_LIMIT
    try:
        finger_list = fingers(netlist, template)
    except PlacementError as err:
        raise SolveError(str(err)) from None
    try:
        placer = PlacementModel(name, finger_list, template, max_sites, paired)
        hinted = placer.hint_schematic(netlist.devices)
    except PlacementError as err:
        raise SolveError(str(err)) from None
    tried = []
    failed_widths = {}
    for attempt in range(attempts):
        started = time.monotonic()
        engine, status = run(placer.model, place_limit)
        if status not in ACCEPTED:
            failed = ", ".join(sorted({item["status"] for item in tried}))
            raise SolveError(f"{name}: placement {status}"
                             + (f" after {len(tried)} placements did not route ({failed})" if tried else "")
                             + (f"; no hint: {hinted.removeprefix('none: ')}"
                                if paired and not isinstance(hinted, int) else ""))
        placement = placer.result(engine)
        place_summary = {**summary(engine, status), "wall_seconds": round(time.monotonic() - started, 1),
                         "paired": paired, "hint_columns": hinted}
        try:
            router = RouteModel(name, placement, template, pins)
        except RoutingError as err:
            raise SolveError(str(err)) from None
        route_engine, stages = route_stages(router, route_limit, polish_limit)
        if route_engine is not None:
            polished = stages[-1]["stage"] == "shortest wiring" and stages[-1]["status"] in ACCEPTED
            return {
                "cell": name,
                "ortools": ortools.__version__,
                "seed": SEED,
                "limits": {"place": place_limit, "route": route_limit, "polish": polish_limit,
                           "attempts": attempts},
                "placement_solve": place_summary,
                "routing_stages": stages,
                "routing_solve": {**stages[-1 if polished else 0], "polished": polished},
                "attempts": len(tried) + 1,
                "failed_attempts": tried,
                "rules": {"placement": placer.rule_counts, "routing": router.rule_counts},
                "pins": pins,
                "placement": placement,
                "routing": router.result(route_engine),
            }
        failed = stages[-1]
        if failed["status"] not in ("INFEASIBLE", "UNKNOWN"):
            raise SolveError(f"{name}: routing {failed['stage']} {failed['status']}")
        # a placement whose routing is proven impossible, or not found within the
        # routing limit, is excluded and the next placement is tried
        tried.append({**failed, "columns": placement["columns"]})
        placer.exclude(placement)
        width = placement["columns"]
        failed_widths[width] = failed_widths.get(width, 0) + 1
        if failed_widths[width] >= PER_WIDTH:
            placer.model.Add(placer.width >= width + 1)
    statuses = sorted({item["status"] for item in tried})
    raise SolveError(f"{name}: routing {' or '.join(statuses)} for {attempts} placements")
