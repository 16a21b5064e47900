"""Placement and routing of one cell, in sequence, with CP-SAT."""

import ortools
from ortools.sat.python import cp_model

from .place import PlacementModel, fingers
from .route import RouteModel

SEED = 1
PLACE_LIMIT = 20.0       # deterministic time units
ROUTE_LIMIT = 120.0      # a feasible routing is looked for within this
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


def route_twice(router, limit):
    """Two solves of one routing model: a feasible wiring without the objective, then
    the objective from that wiring as a complete hint. Returns the engine whose wiring
    stands, its status, and the summaries of both solves."""
    model = router.model
    model.ClearObjective()
    engine, status = run(model, limit, route_solver)
    first = summary(engine, status)
    if status not in ACCEPTED:
        return engine, status, first, None
    model.Minimize(router.objective)
    for index in range(len(model.Proto().variables)):
        variable = model.GetIntVarFromProtoIndex(index)
        model.AddHint(variable, engine.Value(variable))
    polished, polish_status = run(model, POLISH_LIMIT, route_solver)
    if polish_status in ACCEPTED:
        return polished, polish_status, first, summary(polished, polish_status)
    # the wiring of the first solve stands
    first["polish"] = polish_status
    return engine, "FEASIBLE", first, {"status": "FEASIBLE", "deterministic_time": first["deterministic_time"],
                                       "objective": None, "bound": None, "polished": False}


def summary(engine, status):
    out = {"status": status, "deterministic_time": round(engine.deterministic_time, 3)}
    if status in ACCEPTED:
        out["objective"] = engine.objective_value
        out["bound"] = engine.best_objective_bound
    return out


def solve(netlist, template, pins, max_sites=None, place_limit=PLACE_LIMIT,
          route_limit=ROUTE_LIMIT, attempts=ATTEMPTS):
    """Place and route one cell; returns the solve report, raises SolveError."""
    name = netlist.name
    finger_list = fingers(netlist, template)
    placer = PlacementModel(name, finger_list, template, max_sites)
    tried = []
    failed_widths = {}
    for attempt in range(attempts):
        engine, status = run(placer.model, place_limit)
        if status not in ACCEPTED:
            failed = ", ".join(sorted({item["status"] for item in tried}))
            raise SolveError(f"{name}: placement {status}"
                             + (f" after {len(tried)} placements did not route ({failed})" if tried else ""))
        placement = placer.result(engine)
        place_summary = summary(engine, status)
        router = RouteModel(name, placement, template, pins)
        route_engine, route_status, first, second = route_twice(router, route_limit)
        if route_status in ACCEPTED:
            return {
                "cell": name,
                "ortools": ortools.__version__,
                "seed": SEED,
                "limits": {"place": place_limit, "route": route_limit, "polish": POLISH_LIMIT,
                           "attempts": attempts},
                "placement_solve": place_summary,
                "routing_solve": second,
                "routing_feasibility": first,
                "attempts": len(tried) + 1,
                "failed_attempts": tried,
                "rules": {**placer.rule_counts, **router.rule_counts},
                "pins": pins,
                "placement": placement,
                "routing": router.result(route_engine),
            }
        if route_status not in ("INFEASIBLE", "UNKNOWN"):
            raise SolveError(f"{name}: routing {route_status}")
        # a placement whose routing is proven impossible, or not found within the
        # routing limit, is excluded and the next placement is tried
        tried.append(first)
        placer.exclude(placement)
        width = placement["columns"]
        failed_widths[width] = failed_widths.get(width, 0) + 1
        if failed_widths[width] >= PER_WIDTH:
            placer.model.Add(placer.width >= width + 1)
    statuses = sorted({item["status"] for item in tried})
    raise SolveError(f"{name}: routing {' or '.join(statuses)} for {attempts} placements")
