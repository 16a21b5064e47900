"""Placement and routing of one cell, in sequence, with CP-SAT."""

import time

import ortools
from ortools.sat.python import cp_model

from .place import PlacementError, PlacementModel, fingers
from .route import RouteModel, RoutingError

SEED = 1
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


def hint_all(model, engine):
    """Every variable of a model hinted with its value in a solution, any hint cleared first."""
    model.ClearHints()
    for index in range(len(model.Proto().variables)):
        variable = model.GetIntVarFromProtoIndex(index)
        model.AddHint(variable, engine.Value(variable))


def route_stages(router, limit, polish_limit):
    """Routing in two stages: any wiring that connects every net and gives every pin its
    access points, then the shortest, hinted with the first wiring. Returns (engine,
    stages); engine is None when the first stage finds no wiring, and the second
    stage's failure keeps the first stage's wiring."""
    stages = []
    model = router.model

    def stage(label, stage_limit):
        started = time.monotonic()
        engine, status = run(model, stage_limit, route_solver)
        stages.append({**summary(engine, status, model.HasObjective()), "stage": label,
                       "wall_seconds": round(time.monotonic() - started, 1)})
        return engine, status

    model.ClearObjective()
    engine, status = stage("pin access", limit)
    if status not in ACCEPTED:
        return None, stages
    model.Minimize(router.objective)
    hint_all(model, engine)
    polished, polish_status = stage("shortest wiring", polish_limit)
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
          route_limit=ROUTE_LIMIT, attempts=ATTEMPTS):
    """Place and route one cell; returns the solve report, raises SolveError."""
    name = netlist.name
    polish_limit = POLISH_LIMIT
    try:
        finger_list = fingers(netlist, template)
    except PlacementError as err:
        raise SolveError(str(err)) from None
    placer = PlacementModel(name, finger_list, template, max_sites)
    tried = []
    failed_widths = {}
    for attempt in range(attempts):
        started = time.monotonic()
        engine, status = run(placer.model, place_limit)
        if status not in ACCEPTED:
            failed = ", ".join(sorted({item["status"] for item in tried}))
            raise SolveError(f"{name}: placement {status}"
                             + (f" after {len(tried)} placements did not route ({failed})" if tried else ""))
        placement = placer.result(engine)
        place_summary = {**summary(engine, status), "wall_seconds": round(time.monotonic() - started, 1)}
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
                "rules": {**placer.rule_counts, **router.rule_counts},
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
