import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

from detrak import spice, stinv

CASES = Path(__file__).parent / "cases" / "stinv"
ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "cells" / "detrak__stinv_1.spice"
TYPICAL = "tt_025C_0v60"
SLOW = "ss_n40C_0v60"
TINY = 0.002         # vdd of the case tables, five points of 0.5 mV

UP = ([0.0, 0.25, 0.5, 0.75, 1.0], [1.0, 0.95, 0.7, 0.05, 0.0])
DOWN = ([1.0, 0.75, 0.5, 0.25, 0.0], [0.0, 0.05, 0.3, 0.95, 1.0])


def signoff_environment(tmp_path, netlist):
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corner(TYPICAL)))
    return {"SIGNOFF_CORNER": TYPICAL, "SIGNOFF_VDD": "0.6", "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run")}


def printed(text):
    return dict((name, float(value)) for name, value in (line.split(" = ") for line in text.splitlines()))


# interpolation

def test_switching_points_match_a_hand_calculation():
    up = stinv.read_sweep(CASES / "up.dat", "up", TINY)
    down = stinv.read_sweep(CASES / "down.dat", "down", TINY)
    vt_plus, vt_minus, hysteresis = stinv.figures(*up, *down, TINY)

    # 1.0 mV + (1.0 - 1.6) / (0.2 - 1.6) x 0.5 mV, and 1.0 mV - (1.0 - 0.3) / (1.9 - 0.3) x 0.5 mV
    assert vt_plus == pytest.approx(1.0e-3 + 3 / 7 * 0.5e-3, abs=1e-12)
    assert vt_minus == pytest.approx(1.0e-3 - 0.4375 * 0.5e-3, abs=1e-12)
    assert hysteresis == pytest.approx(vt_plus - vt_minus, abs=1e-15)


# decision

def test_sweep_that_never_switches_fails():
    with pytest.raises(stinv.StinvError, match="never crosses"):
        stinv.switching_point("up", UP[0], [1.0, 0.95, 0.9, 0.92, 0.97], 1.0)


def test_down_sweep_that_never_switches_fails_with_a_good_up_sweep():
    up = stinv.read_sweep(CASES / "up.dat", "up", TINY)
    stuck = stinv.read_sweep(CASES / "down_stuck.dat", "down", TINY)
    assert stinv.switching_point("up", *up, TINY) > 0
    with pytest.raises(stinv.StinvError, match="never crosses vdd/2 on the down sweep"):
        stinv.figures(*up, *stuck, TINY)


def test_vt_plus_below_vt_minus_fails_naming_both():
    up = (UP[0], [1.0, 0.95, 0.2, 0.05, 0.0])                 # falls at 0.4
    down = (DOWN[0], [0.0, 0.05, 0.8, 0.95, 1.0])             # rises at 0.6
    with pytest.raises(stinv.StinvError, match=r"inverted.*VT\+ = 400\.00 mV.*VT- = 600\.00 mV"):
        stinv.figures(*up, *down, 1.0)


def test_equal_switching_points_fail():
    with pytest.raises(stinv.StinvError, match="no hysteresis"):
        stinv.decide(0.26175, 0.26175)


@pytest.mark.parametrize("outputs, times", [([1.0, 0.2, 0.8, 0.9, 0.95, 0.97], 2),
                                            ([1.0, 0.2, 0.8, 0.3, 0.05, 0.0], 3)])
def test_sweep_that_crosses_more_than_once_fails(outputs, times):
    with pytest.raises(stinv.StinvError, match=f"{times} times"):
        stinv.switching_point("up", [0.0, 0.2, 0.4, 0.6, 0.8, 1.0], outputs, 1.0)


@pytest.mark.parametrize("direction, place, inside, outside", [
    ("up", 0, 0.901, 0.899), ("up", -1, 0.099, 0.101),
    ("down", 0, 0.099, 0.101), ("down", -1, 0.901, 0.899)])
def test_rail_limits(direction, place, inside, outside):
    inputs, outputs = UP if direction == "up" else DOWN
    good, bad = list(outputs), list(outputs)
    good[place], bad[place] = inside, outside
    assert stinv.switching_point(direction, inputs, good, 1.0) > 0
    with pytest.raises(stinv.StinvError, match="within 10%"):
        stinv.switching_point(direction, inputs, bad, 1.0)


def test_restart_notes_are_counted():
    text = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
            "Note: Starting true gmin stepping\nNote: Starting source stepping\n")
    assert stinv.restarts(text) == 3
    assert stinv.restarts("No. of Data Rows : 1201\n") == 0


# tables

@pytest.mark.parametrize("name", ["garbled.dat", "column.dat", "absent.dat", "empty.dat", "short.dat",
                                  "offgrid.dat", "nan.dat"])
def test_bad_tables_fail(name):
    with pytest.raises(stinv.StinvError):
        stinv.read_sweep(CASES / name, "up", TINY)


def test_up_table_is_not_read_as_a_down_sweep():
    with pytest.raises(stinv.StinvError, match="off the step"):
        stinv.read_sweep(CASES / "up.dat", "down", TINY)


# picture

def test_picture_is_well_formed_and_repeatable():
    up = stinv.Sweep("up", *stinv.read_sweep(CASES / "up.dat", "up", TINY), 0, 0)
    down = stinv.Sweep("down", *stinv.read_sweep(CASES / "down.dat", "down", TINY), 0, 0)
    results = [stinv.Result("tt_025C_0v60", TINY, 1.2e-3, 0.8e-3, up, down),
               stinv.Result("ss_n40C_0v60", TINY, 1.1e-3, 0.9e-3, up, down)]
    text = stinv.picture(results)
    assert text == stinv.picture(results)
    tree = ElementTree.fromstring(text)
    words = " ".join("".join(node.itertext()) for node in tree.iter("{http://www.w3.org/2000/svg}text"))
    assert len(tree.findall("{http://www.w3.org/2000/svg}polyline")) == 4
    assert len(tree.findall("{http://www.w3.org/2000/svg}circle")) == 4
    for label in ("tt_025C_0v60 up", "ss_n40C_0v60 down", "VT+ 1.20 mV", "VT- 0.90 mV", "v(A) (V)", "v(Y) (V)"):
        assert label in words


# command

def test_unknown_corner_fails(tmp_path, capsys):
    assert stinv.main(["--corner", "nokit", "--netlist", str(SCHEMATIC), "--dir", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "nokit" in captured.err


def test_missing_netlist_fails(tmp_path, capsys):
    assert stinv.main(["--corner", TYPICAL, "--netlist", str(tmp_path / "absent.spice"),
                       "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("name", ["noports.spice", "other.spice"])
def test_netlist_without_the_cell_or_its_ports_fails(tmp_path, capsys, name):
    assert stinv.main(["--corner", TYPICAL, "--netlist", str(CASES / name), "--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_no_corner_outside_signoff_fails(capsys):
    assert stinv.main([], environ={}) == 1
    assert capsys.readouterr().out == ""


def test_two_corners_without_a_picture_fail(tmp_path):
    assert stinv.main(["--corner", TYPICAL, "--corner", SLOW, "--dir", str(tmp_path)]) == 1


def test_incomplete_signoff_environment_fails(tmp_path):
    environ = signoff_environment(tmp_path, SCHEMATIC)
    del environ["SIGNOFF_NETLIST"]
    assert stinv.main([], environ=environ) == 1


def test_signoff_environment_is_read(tmp_path):
    setup = stinv.from_signoff(signoff_environment(tmp_path, SCHEMATIC))
    assert (setup.corner, setup.vdd, setup.netlist) == (TYPICAL, 0.6, SCHEMATIC)
    assert setup.header == f'.include "{tmp_path / "header.spice"}"\n'


# simulation, on the schematic

@pytest.fixture(scope="module")
def slow_ramp(tmp_path_factory):
    setup = stinv.by_hand(TYPICAL, SCHEMATIC, tmp_path_factory.mktemp("ramp"))
    return stinv.transient(setup)


def test_dc_figures_agree_with_a_slow_transient(tmp_path, capsys, slow_ramp):
    assert stinv.main(["--corner", TYPICAL, "--netlist", str(SCHEMATIC), "--dir", str(tmp_path)]) == 0
    figures = printed(capsys.readouterr().out)
    assert list(figures) == ["vt_plus_mv", "vt_minus_mv", "hysteresis_mv"]
    vt_plus, vt_minus = (1000 * volts for volts in slow_ramp)

    # the two were measured 0.2 mV apart at each point. Swapped points would be 140 mV out, and
    # half the hysteresis moves a point by 35 mV or more.
    assert figures["vt_plus_mv"] == pytest.approx(vt_plus, abs=2)
    assert figures["vt_minus_mv"] == pytest.approx(vt_minus, abs=2)
    assert figures["hysteresis_mv"] == pytest.approx(vt_plus - vt_minus, rel=0.03)


def test_switching_points_stand_still_when_the_ramp_is_doubled(tmp_path, slow_ramp):
    setup = stinv.by_hand(TYPICAL, SCHEMATIC, tmp_path)
    doubled = stinv.transient(setup, 2 * stinv.RAMP, 2 * stinv.RAMP_POINTS)
    for once, twice in zip(slow_ramp, doubled):
        assert twice == pytest.approx(once, abs=0.25e-3)


def test_sweep_with_hs_behaviour_is_caught(tmp_path):
    setup = stinv.by_hand(TYPICAL, SCHEMATIC, tmp_path)
    with pytest.raises(stinv.StinvError, match="solved from scratch after its first point"):
        stinv.sweep(setup, "up", init=spice.SPICEINIT)


def test_picture_of_two_corners(tmp_path, capsys):
    out = tmp_path / "stinv.svg"
    assert stinv.main(["--svg", str(out), "--netlist", str(SCHEMATIC), "--corner", TYPICAL,
                       "--corner", SLOW, "--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out == ""
    tree = ElementTree.fromstring(out.read_text())
    assert len(tree.findall("{http://www.w3.org/2000/svg}polyline")) == 4
    assert (tmp_path / TYPICAL / "up" / "up.dat").is_file() and (tmp_path / SLOW / "down" / "down.dat").is_file()


# the DC points held against the slow transient

@pytest.mark.parametrize("dc", [(0.4021, 0.2600), (0.3979, 0.2600), (0.4000, 0.2621), (0.4000, 0.2579)])
def test_a_point_just_past_the_agreement_fails(dc):
    with pytest.raises(stinv.StinvError, match="more than 2 mV from the slow transient"):
        stinv.agree(dc, (0.4000, 0.2600))


def test_points_just_inside_the_agreement_pass():
    stinv.agree((0.4019, 0.2581), (0.4000, 0.2600))
    stinv.agree((0.3981, 0.2619), (0.4000, 0.2600))


def test_an_unreadable_transient_point_fails():
    with pytest.raises(stinv.StinvError):
        stinv.agree((0.4, 0.26), (float("nan"), 0.26))


def test_a_restart_that_flips_the_state_early_is_caught(tmp_path, monkeypatch):
    # an up sweep that lands in the low state at 300 mV, long before the real VT+, and
    # restarts nowhere else: the restart counts pass it, the transient does not
    real = stinv.sweep

    def flipped(setup, direction, init=stinv.INIT):
        found = real(setup, direction, init)
        if direction != "up":
            return found
        outputs = tuple(setup.vdd if volts < 0.3 else 0.0 for volts in found.inputs)
        return stinv.Sweep("up", found.inputs, outputs, found.restarts, found.start_restarts)
    monkeypatch.setattr(stinv, "sweep", flipped)
    with pytest.raises(stinv.StinvError, match="VT\\+ of the DC sweeps, 299.75 mV, is more than 2 mV"):
        stinv.measure(stinv.by_hand(TYPICAL, SCHEMATIC, tmp_path))
