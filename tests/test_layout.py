"""Hole filling of the layout writer (m1.7)."""

HOLE = 140000      # m1.7, 0.14 um^2 in nm^2

import struct
import time

import pytest

from detrak import build, layout
from detrak.solve.geometry import Rect


def ring(drawn, net="X"):
    # a met1 ring around the square 200..400 nm
    for rect in (Rect(0, 0, 600, 200), Rect(0, 400, 600, 600), Rect(0, 0, 200, 600), Rect(400, 0, 600, 600)):
        drawn.add("met1", rect, net)


def test_a_ring_gets_its_hole_filled():
    drawn = layout.Layout("case", 1000, 1000)
    ring(drawn)
    layout._holes(drawn, "met1", HOLE)
    added = drawn.shapes["met1"][4:]
    assert added == [(Rect(200, 200, 400, 400), "X")]


def test_shapes_without_a_hole_are_left_alone():
    drawn = layout.Layout("case", 1000, 1000)
    drawn.add("met1", Rect(0, 0, 600, 200), "X")
    drawn.add("met1", Rect(0, 0, 200, 600), "X")
    drawn.add("met1", Rect(400, 0, 600, 600), "Y")
    layout._holes(drawn, "met1", HOLE)
    assert len(drawn.shapes["met1"]) == 3


def test_another_net_inside_a_hole_fails():
    drawn = layout.Layout("case", 1000, 1000)
    ring(drawn)
    drawn.add("met1", Rect(250, 250, 350, 350), "Y")
    with pytest.raises(ValueError, match="met1 of Y lies in a hole of X of 40000 nm\\^2, under 140000"):
        layout._holes(drawn, "met1", HOLE)


def test_a_hole_of_the_least_area_around_another_net_stays_open():
    # the hole is 200 by 200 nm: open at a least area of 40000 nm^2, failing just above
    drawn = layout.Layout("case", 1000, 1000)
    ring(drawn)
    drawn.add("met1", Rect(250, 250, 350, 350), "Y")
    layout._holes(drawn, "met1", 40000)
    assert len(drawn.shapes["met1"]) == 5
    with pytest.raises(ValueError, match="met1 of Y lies in a hole of X of 40000 nm"):
        layout._holes(drawn, "met1", 40001)


def test_a_large_hole_with_no_other_net_is_filled_whole():
    drawn = layout.Layout("case", 1000, 1000)
    ring(drawn)
    drawn.add("met1", Rect(200, 280, 400, 320), "X")
    layout._holes(drawn, "met1", 10)
    added = sorted(drawn.shapes["met1"][5:])
    assert sum((r.x1 - r.x0) * (r.y1 - r.y0) for r, _ in added) == 200 * 200 - 200 * 40
    assert {net for _, net in added} == {"X"}


# two builds of the same cells give the same GDS bytes

def test_two_builds_give_equal_gds(tmp_path):
    names = ["detrak__inv_1", "detrak__tap_1"]
    first, second = tmp_path / "first", tmp_path / "second"
    assert build.main(["--out", str(first)] + names) == 0
    # the GDS date has whole seconds, so a second build in the same second would hide a clock stamp
    time.sleep(1.1)
    assert build.main(["--out", str(second)] + names) == 0
    for name in names:
        data = (first / "gds" / f"{name}.gds").read_bytes()
        assert data == (second / "gds" / f"{name}.gds").read_bytes(), name
        # BGNLIB: record length 28, type 0x0102, then two dates of six 16-bit fields, the
        # year counted from 1900 as gdstk writes it
        start = data.index(bytes.fromhex("001c0102"))
        fields = struct.unpack(">12h", data[start + 4:start + 28])
        assert fields == (70, 1, 1, 0, 0, 0) * 2


def test_a_hole_of_many_grid_cells_is_judged_whole():
    # a stub of the ring's net cuts the hole into grid cells of at most 125000 nm^2;
    # the hole is 350000 nm^2 whole, with the other net in one cell only
    drawn = layout.Layout("case", 1000, 1000)
    for rect in (Rect(0, 0, 1000, 200), Rect(0, 800, 1000, 1000), Rect(0, 0, 200, 1000),
                 Rect(800, 0, 1000, 1000), Rect(200, 450, 300, 550)):
        drawn.add("met1", rect, "X")
    drawn.add("met1", Rect(600, 600, 700, 700), "Y")
    layout._holes(drawn, "met1", HOLE)
    assert len(drawn.shapes["met1"]) == 6
    with pytest.raises(ValueError, match="met1 of Y lies in a hole of X of 350000 nm"):
        layout._holes(drawn, "met1", 350001)
