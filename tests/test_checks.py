import pytest

from detrak import checks, rules
from detrak.layout import Layout
from detrak.solve.geometry import Rect

RULES = rules.load()


def gate_contact(layout, x, y):
    layout.add("poly", Rect(x - 165, y - 50, x + 165, y + 220))
    layout.add("licon1", Rect(x - 85, y, x + 85, y + 170))


def drawn(*distances):
    """Gate contacts whose tops lie the given distances below one psdm edge."""
    layout = Layout("case", 2000, 4080)
    edge = 2135
    for index, distance in enumerate(distances):
        gate_contact(layout, 300 + 460 * index, edge - distance - 170)
    layout.add("psdm", Rect(0, edge, 2000, 4080))
    return layout


def test_contact_at_licon9_passes():
    assert checks.psdm_clearance(drawn(110), RULES) == (1, 110)


def test_contact_just_inside_fails():
    with pytest.raises(checks.LayoutCheckError, match="0.105 um from psdm"):
        checks.psdm_clearance(drawn(105), RULES)


def test_least_distance_in_both_orders():
    assert checks.psdm_clearance(drawn(200, 120), RULES) == (2, 120)
    assert checks.psdm_clearance(drawn(120, 200), RULES) == (2, 120)


def test_psdm_over_a_contact_fails():
    with pytest.raises(checks.LayoutCheckError):
        checks.psdm_clearance(drawn(-60), RULES)


def test_contacts_without_psdm_fail():
    layout = Layout("case", 1000, 4080)
    gate_contact(layout, 300, 1330)
    with pytest.raises(checks.LayoutCheckError, match="no psdm"):
        checks.psdm_clearance(layout, RULES)


def test_diffusion_contacts_are_not_gate_contacts():
    layout = Layout("case", 1000, 4080)
    layout.add("licon1", Rect(375, 2100, 545, 2270))
    layout.add("psdm", Rect(0, 2135, 1000, 4080))
    assert checks.psdm_clearance(layout, RULES) == (0, None)
