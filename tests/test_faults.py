import subprocess
from pathlib import Path

import pytest

from detrak import cells, layout, netlist
from detrak.build import pin_needs
from detrak.solve import rules as conflicts
from detrak.solve import solve
from detrak.solve.geometry import Template, relation

ROOT = Path(__file__).resolve().parent.parent


def li1_clashes(drawn, template):
    shapes = drawn.shapes["li1"]
    found = 0
    for index, (a, net) in enumerate(shapes):
        for b, other in shapes[index + 1:]:
            if net != other and relation(a, b, template.li_s, template.li_w) != "apart":
                found += 1
    return found


def inverter_layout(template):
    cell = cells.get("detrak__inv_1")
    schematic = netlist.read(ROOT / "cells" / "detrak__inv_1.spice", cell.ports)
    return layout.solved(solve(schematic, template, pin_needs(cell)), template, cell)


def test_deleted_conflict_breaks_li1_spacing_in_the_inverter(monkeypatch):
    template = Template()
    assert li1_clashes(inverter_layout(template), template) == 0
    kept = tuple(rule for rule in conflicts.ROUTING if rule.__name__ != "li1_neighbour_nodes")
    assert len(kept) == len(conflicts.ROUTING) - 1
    monkeypatch.setattr(conflicts, "ROUTING", kept)
    assert li1_clashes(inverter_layout(template), template) > 0


@pytest.mark.parametrize("patch", sorted((ROOT / "tests" / "faults").glob("*.patch")), ids=lambda path: path.stem)
def test_fault_patch_applies_and_says_what_it_is(patch):
    assert patch.read_text().startswith("deliberate test bug")
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=ROOT,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
