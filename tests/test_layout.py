"""Hole filling of the layout writer (m1.7)."""

import pytest

from detrak import layout
from detrak.solve.geometry import Rect


def ring(drawn, net="X"):
    # a met1 ring around the square 200..400 nm
    for rect in (Rect(0, 0, 600, 200), Rect(0, 400, 600, 600), Rect(0, 0, 200, 600), Rect(400, 0, 600, 600)):
        drawn.add("met1", rect, net)


def test_a_ring_gets_its_hole_filled():
    drawn = layout.Layout("case", 1000, 1000)
    ring(drawn)
    layout._holes(drawn, "met1")
    added = drawn.shapes["met1"][4:]
    assert added == [(Rect(200, 200, 400, 400), "X")]


def test_shapes_without_a_hole_are_left_alone():
    drawn = layout.Layout("case", 1000, 1000)
    drawn.add("met1", Rect(0, 0, 600, 200), "X")
    drawn.add("met1", Rect(0, 0, 200, 600), "X")
    drawn.add("met1", Rect(400, 0, 600, 600), "Y")
    layout._holes(drawn, "met1")
    assert len(drawn.shapes["met1"]) == 3


def test_another_net_inside_a_hole_fails():
    drawn = layout.Layout("case", 1000, 1000)
    ring(drawn)
    drawn.add("met1", Rect(250, 250, 350, 350), "Y")
    with pytest.raises(ValueError, match="met1 of Y lies in a hole of X"):
        layout._holes(drawn, "met1")
