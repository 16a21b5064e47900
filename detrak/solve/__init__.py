"""Placement and routing of one cell, in sequence, with CP-SAT."""

import ortools
from ortools.sat.python import cp_model

from .place import PlacementModel, fingers
from .route import RouteModel

SEED = 1
PLACE_LIMIT = 20.0       # deterministic time units
ROUTE_LIMIT = 60.0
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
    engine.parameters.linearization_level = 2
    engine.parameters.optimize_with_core = True
    return engine


def run(model, limit):
    engine = solver(limit)
    status = engine.Solve(model)
    return engine, engine.StatusName(status)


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
            raise SolveError(f"{name}: placement {status}"
                             + (f" after {len(tried)} placements failed to route" if tried else ""))
        placement = placer.result(engine)
        place_summary = summary(engine, status)
        router = RouteModel(name, placement, template, pins)
        route_engine, route_status = run(router.model, route_limit)
        if route_status in ACCEPTED:
            return {
                "cell": name,
                "ortools": ortools.__version__,
                "seed": SEED,
                "limits": {"place": place_limit, "route": route_limit, "attempts": attempts},
                "placement_solve": place_summary,
                "routing_solve": summary(route_engine, route_status),
                "attempts": len(tried) + 1,
                "rules": {**placer.rule_counts, **router.rule_counts},
                "pins": pins,
                "placement": placement,
                "routing": router.result(route_engine),
            }
        if route_status != "INFEASIBLE":
            raise SolveError(f"{name}: routing {route_status}")
        tried.append(summary(route_engine, route_status))
        placer.exclude(placement)
        width = placement["columns"]
        failed_widths[width] = failed_widths.get(width, 0) + 1
        if failed_widths[width] >= PER_WIDTH:
            placer.model.Add(placer.width >= width + 1)
    raise SolveError(f"{name}: routing INFEASIBLE for {attempts} placements")
