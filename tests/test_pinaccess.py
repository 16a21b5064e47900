from pathlib import Path

import pytest

from detrak import pinaccess
from detrak.solve.geometry import Rect

CASES = Path(__file__).parent / "cases" / "pinaccess"


def counts(*names):
    found, worst = pinaccess.check([CASES / name for name in names])
    return {(c.macro, c.pin): c for c in found}, worst


def run(capsys, *arguments):
    code = pinaccess.main([str(a) for a in arguments])
    return code, capsys.readouterr().out


# limit of two tracks

def test_one_access_point_fails(capsys):
    code, out = run(capsys, CASES / "one_point.lef")
    assert code == 1
    assert "min_points = 1" in out


def test_two_access_points_pass(capsys):
    code, out = run(capsys, CASES / "two_points.lef")
    assert code == 0
    assert out.splitlines()[-1] == "min_points = 2"


def test_one_failing_pin_fails_the_run(capsys):
    code, out = run(capsys, CASES / "three_points.lef", CASES / "one_point.lef")
    assert code == 1
    assert "min_points = 1" in out


# least count in either order

@pytest.mark.parametrize("name", ["small_first.lef", "small_last.lef"])
def test_least_of_two_pins(name):
    found, worst = counts(name)
    assert found["case__pins", "A"].count == 3
    assert (worst.pin, worst.count) == ("B", 2)


@pytest.mark.parametrize("name", ["macros_small_first.lef", "macros_small_last.lef"])
def test_least_of_two_macros(name):
    _, worst = counts(name)
    assert (worst.macro, worst.count) == ("case__two", 2)


@pytest.mark.parametrize("order", [("two_points.lef", "three_points.lef"),
                                   ("three_points.lef", "two_points.lef")])
def test_least_over_files(order):
    _, worst = counts(*order)
    assert (worst.macro, worst.count) == ("case__two", 2)


# met1 spacing

def test_obstruction_just_within_spacing_removes_the_point():
    found, _ = counts("obs_within.lef")
    assert found["case__obs", "A"].tracks == (4, 5)


def test_obstruction_at_spacing_keeps_the_point():
    found, _ = counts("obs_outside.lef")
    assert found["case__obs", "A"].tracks == (4, 5, 6)


def test_diagonal_obstruction_is_measured_per_axis():
    found, _ = counts("diagonal_obs.lef")
    assert found["case__diagonal", "A"].tracks == (4, 5)


def test_rail_just_within_spacing_removes_the_point():
    found, _ = counts("rail_within.lef")
    assert found["case__rail", "A"].tracks == (2,)


def test_rail_at_spacing_keeps_the_point():
    found, _ = counts("rail_outside.lef")
    assert found["case__rail", "A"].tracks == (1, 2)


def test_clash_needs_both_gaps_below_spacing():
    landing = Rect(0, 0, 290, 230)
    assert pinaccess.clashes(landing, Rect(429, 0, 500, 230), 140)
    assert not pinaccess.clashes(landing, Rect(430, 0, 500, 230), 140)
    assert pinaccess.clashes(landing, Rect(390, 330, 500, 400), 140)
    assert not pinaccess.clashes(landing, Rect(390, 370, 500, 440), 140)


# li1 cover

def test_mcon_across_two_li1_rectangles_counts():
    found, _ = counts("split_li1.lef")
    assert found["case__split", "A"].tracks == (5, 6)


def test_li1_short_of_the_mcon_loses_the_point():
    found, _ = counts("short_li1.lef")
    assert found["case__short", "A"].tracks == (6,)


def test_cover_by_a_union():
    target = Rect(0, 0, 170, 170)
    assert pinaccess.covered(target, [Rect(0, 0, 170, 80), Rect(0, 80, 170, 170)])
    assert not pinaccess.covered(target, [Rect(0, 0, 170, 80), Rect(0, 85, 170, 170)])
    assert not pinaccess.covered(target, [Rect(5, 0, 170, 170)])
    assert not pinaccess.covered(target, [])


# pins that are not counted

def test_output_pins_are_not_in_the_least_count():
    found, worst = counts("mixed.lef")
    assert list(found) == [("case__mixed", "A")]
    assert worst.count == 2


def test_an_output_with_one_access_point_passes(capsys):
    outputs = pinaccess.check_outputs([CASES / "mixed.lef"])
    assert [(c.pin, c.count) for c in outputs] == [("Y", 1)]
    code, out = run(capsys, CASES / "mixed.lef")
    assert code == 0 and "case__mixed Y: 1" in out


def test_an_output_whose_li1_holds_no_mcon_fails(capsys):
    # Y's li1 is 0.115 um tall, short of an mcon on the track at 1.87 um
    outputs = pinaccess.check_outputs([CASES / "output_short.lef"])
    assert [(c.pin, c.count) for c in outputs] == [("Y", 0)]
    code, out = run(capsys, CASES / "output_short.lef")
    assert code == 1 and "min_points = 2" in out


def test_no_input_pin_anywhere_fails(capsys):
    code, out = run(capsys, CASES / "output_only.lef")
    assert code != 0
    assert "min_points" not in out


# hand count of the inverter: pin A li1 spans x 0.375-0.545 at y 1.785-1.955 and
# x 0.605-0.775 at y 1.775-2.295, so mcons fit at x 0.46 on track 5 (y 1.87) and at
# x 0.69 on tracks 5 and 6 (y 1.87, 2.21), and no met1 lies near any landing

def test_inverter_hand_count():
    found, worst = counts("inv_1.lef")
    pin = found["detrak__inv_1", "A"]
    assert pin.points == ((460, 1870), (690, 1870), (690, 2210))
    assert pin.tracks == (5, 6)
    assert worst.count == 2


# bad input

@pytest.mark.parametrize("name", ["garbled_rect.lef", "garbled_stray.lef", "garbled_end.lef",
                                  "garbled_semicolon.lef", "unclosed.lef", "no_direction.lef",
                                  "no_macro.lef", "twice.lef", "absent.lef"])
def test_bad_lef_fails(capsys, name):
    code, out = run(capsys, CASES / name)
    assert code != 0
    assert "min_points" not in out


def test_bad_lef_among_good_ones_fails(capsys):
    code, out = run(capsys, CASES / "two_points.lef", CASES / "garbled_rect.lef")
    assert code != 0
    assert "min_points" not in out


def test_same_macro_in_two_files_fails(capsys):
    code, _ = run(capsys, CASES / "two_points.lef", CASES / "two_points.lef")
    assert code != 0


def test_missing_rule_table_fails(capsys):
    code, out = run(capsys, "--rules", CASES / "absent.toml", CASES / "two_points.lef")
    assert code != 0
    assert "min_points" not in out
