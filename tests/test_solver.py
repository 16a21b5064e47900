import hashlib
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from detrak import build, cells, netlist
from detrak.solve import SolveError, solve
from detrak.solve.geometry import Template

ROOT = Path(__file__).resolve().parent.parent
STRUCTURES = ROOT / "tests" / "cases" / "structures"


@pytest.fixture(scope="module")
def template():
    return Template()


def inverter():
    return netlist.read(ROOT / "cells" / "detrak__inv_1.spice", cells.get("detrak__inv_1").ports)


def stack():
    return netlist.read(STRUCTURES / "detrak__stack3.spice", None, bodies=("VGND", "VPWR"))


def test_inverter_fits_three_sites(template):
    report = solve(inverter(), template, {"A": 2, "Y": 1}, max_sites=3)
    assert report["placement"]["width"] == 3 * template.site
    assert report["routing_solve"]["status"] in ("OPTIMAL", "FEASIBLE")
    assert report["ortools"] and "bound" in report["routing_solve"]
    # the pad rules are in both models, each with its own count
    assert set(report["rules"]) == {"placement", "routing"}
    assert "gate_pad_spacing" in report["rules"]["placement"] and "gate_pad_spacing" in report["rules"]["routing"]


def test_width_cap_one_site_short_is_infeasible(template):
    with pytest.raises(SolveError, match="detrak__inv_1: placement INFEASIBLE"):
        solve(inverter(), template, {"A": 2, "Y": 1}, max_sites=2)


def test_build_stops_with_cell_and_status(tmp_path):
    done = subprocess.run([sys.executable, "-m", "detrak.build", "--out", str(tmp_path), "--max-sites", "2",
                           "detrak__inv_1"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 1
    assert "detrak__inv_1: placement INFEASIBLE" in done.stderr
    assert not (tmp_path / "gds" / "detrak__inv_1.gds").exists()


def test_tiny_limit_gives_unknown(template):
    with pytest.raises(SolveError, match="detrak__stack3: routing UNKNOWN"):
        solve(stack(), template, {"A": 1}, route_limit=1e-9)


def test_unroutable_pins_exhaust_the_placements(template):
    # eleven access tracks cannot exist in ten usable tracks
    with pytest.raises(SolveError, match="routing INFEASIBLE"):
        solve(inverter(), template, {"A": 11}, attempts=3)


MODEL = """
import hashlib, sys
sys.path.insert(0, {root!r})
from detrak import netlist
from detrak.solve import place, route, run
from detrak.solve.geometry import Template
t = Template()
schematic = netlist.read({path!r}, None, bodies=("VGND", "VPWR"))
placer = place.PlacementModel("stack", place.fingers(schematic, t), t)
engine, status = run(placer.model, 20)
router = route.RouteModel("stack", placer.result(engine), t, {{pin: 1 for pin in {pins!r}}})
for model in (placer.model, router.model):
    print(hashlib.sha256(str(model.Proto()).encode()).hexdigest())
"""


@pytest.mark.parametrize("path,pins", [
    (STRUCTURES / "detrak__stack3.spice", ("A", "Y")),
    (ROOT / "tests" / "cases" / "solver" / "detrak__tgpair.spice", ("A", "B", "S", "SB", "T", "TB", "Y")),
])
def test_models_do_not_depend_on_string_hashing(path, pins):
    code = MODEL.format(root=str(ROOT), path=str(path), pins=pins)
    seen = []
    for seed in ("1", "2"):
        done = subprocess.run([sys.executable, "-c", code], capture_output=True, text=True,
                              env=os.environ | {"PYTHONHASHSEED": seed})
        assert done.returncode == 0, done.stderr
        seen.append(done.stdout.split())
    assert len(seen[0]) == 2
    assert seen[0] == seen[1]


def test_pin_needs_follow_the_function_table():
    assert build.pin_needs(cells.get("detrak__inv_1")) == {"A": 2, "Y": 2}


def test_diffusion_break_leaves_two_empty_columns(template):
    from detrak.solve import place, run
    schematic = netlist.read(STRUCTURES / "detrak__break.spice", None, bodies=("VGND", "VPWR"))
    placer = place.PlacementModel("break", place.fingers(schematic, template), template)
    assert placer.rule_counts["diffusion_spacing"] > 0
    engine, status = run(placer.model, 20)
    assert status == "OPTIMAL"
    placement = placer.result(engine)
    for strip in ("n", "p"):
        used = {f["column"] for f in placement["fingers"] if f["kind"] == strip}
        for column in used:
            assert not (column + 1 not in used and column + 2 in used), (strip, sorted(used))


def test_a_polish_that_finds_nothing_keeps_the_first_wiring(template, monkeypatch):
    import detrak.solve as solve_package
    monkeypatch.setattr(solve_package, "POLISH_LIMIT", 1e-9)
    report = solve(inverter(), template, {"A": 2, "Y": 1}, max_sites=3)
    assert report["routing_solve"]["status"] in ("OPTIMAL", "FEASIBLE")
    assert report["routing_solve"]["stage"] == "pin access"
    assert report["routing_solve"]["polished"] is False
    assert [stage["status"] for stage in report["routing_stages"]] == ["OPTIMAL", "UNKNOWN"]
    assert report["routing"]["li1"]["Y"]


def test_no_stage_ends_model_invalid(template):
    # the second stage gets one complete hint, cleared first; two hints on one variable
    # would make the model invalid
    report = solve(inverter(), template, {"A": 2, "Y": 1}, max_sites=3)
    stages = report["routing_stages"]
    assert [stage["stage"] for stage in stages] == ["pin access", "shortest wiring"]
    assert all(stage["status"] in ("OPTIMAL", "FEASIBLE") for stage in stages)
    assert report["routing_solve"]["polished"] is True


def test_a_model_invalid_shortest_wiring_stops_the_build(template, monkeypatch):
    import detrak.solve as solve_package
    real = solve_package.run

    def invalid_when_polishing(model, limit, make=None):
        engine, status = real(model, limit, make)
        return engine, "MODEL_INVALID" if model.HasObjective() and make is solve_package.route_solver else status
    monkeypatch.setattr(solve_package, "run", invalid_when_polishing)
    with pytest.raises(SolveError, match="detrak__inv_1: shortest wiring MODEL_INVALID"):
        solve(inverter(), template, {"A": 2, "Y": 1}, max_sites=3)
