import math
import shutil
from pathlib import Path

import pytest

from detrak import cells, spice, vmin

CASES = Path(__file__).parent / "cases" / "vmin"
ROOT = Path(__file__).resolve().parent.parent
INVERTER = ROOT / "build" / "extracted" / "detrak__inv_1.spice"
TYPICAL = "tt_025C_0v60"


def inverter_rows():
    return cells.get("detrak__inv_1").truth_table()


def steps(*flags):
    supply = 0.6
    out = []
    for passed in flags:
        failures = () if passed else (({"A": 1}, "Y", 0, 0.5),)
        out.append(vmin.Step(round(supply, 6), failures))
        supply -= 0.01
    return out


def signoff_environment(tmp_path, netlist, vdd="0.6"):
    header = tmp_path / "header.spice"
    header.write_text(spice.header(spice.corner(TYPICAL)))
    return {"SIGNOFF_CORNER": TYPICAL, "SIGNOFF_VDD": vdd, "SIGNOFF_HEADER": str(header),
            "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path / "run")}


# 10% rule

def test_one_just_below_the_high_limit_fails():
    assert not vmin.holds(1, 0.899, 1.0)
    assert vmin.holds(1, 0.901, 1.0)


def test_zero_just_above_the_low_limit_fails():
    assert not vmin.holds(0, 0.101, 1.0)
    assert vmin.holds(0, 0.099, 1.0)


def test_limit_follows_the_supply():
    assert vmin.holds(1, 0.271, 0.3)
    assert not vmin.holds(1, 0.269, 0.3)


def test_unusable_level_raises():
    with pytest.raises(vmin.VminError):
        vmin.holds(1, math.nan, 0.3)
    with pytest.raises(vmin.VminError):
        vmin.holds(2, 0.1, 0.3)


def test_judge_names_the_failing_vector():
    step = vmin.judge(0.3, inverter_rows(), [{"Y": 0.29}, {"Y": 0.05}])
    assert len(step.failures) == 1
    vector, pin, expected, volts = step.failures[0]
    assert (vector, pin, expected, volts) == ({"A": 1}, "Y", 0, 0.05)


def test_judge_needs_every_vector():
    with pytest.raises(vmin.VminError):
        vmin.judge(0.3, inverter_rows(), [{"Y": 0.29}])


# walk down the grid

def test_stops_at_the_first_failure():
    assert vmin.decide(steps(True, True, False, True)) == 0.59


def test_failure_in_either_place_ends_the_walk():
    assert vmin.decide(steps(True, False, True, True)) == 0.6
    assert vmin.decide(steps(True, True, True, False)) == 0.58


def test_all_steps_pass_gives_the_lowest():
    assert vmin.decide(steps(True, True, True)) == 0.58


def test_failure_at_vdd_raises():
    with pytest.raises(vmin.VminError, match="fails at vdd"):
        vmin.decide(steps(False, True, True))


def test_no_steps_raises():
    with pytest.raises(vmin.VminError):
        vmin.decide([])


def test_rising_steps_raise():
    with pytest.raises(vmin.VminError):
        vmin.decide(list(reversed(steps(True, True))))


def test_grid_starts_at_vdd():
    values = vmin.grid(0.6)
    assert values[0] == 0.6 and values[-1] == 0.01 and len(values) == 60
    assert vmin.grid(0.605)[-1] == 0.005


# sweep data

def test_sweep_data_is_read_and_decided():
    cell = cells.get("detrak__inv_1")
    found = vmin.read_sweep(CASES / "sweep.dat", cell, inverter_rows(), 0.05)
    assert [s.passed for s in found] == [True, True, False, True, False]
    assert vmin.decide(found) == 0.04


def test_sweep_stopped_at_its_first_failure_is_read():
    cell = cells.get("detrak__inv_1")
    found = vmin.read_sweep(CASES / "short.dat", cell, inverter_rows(), 0.05)
    assert [s.passed for s in found] == [True, True, False]
    assert vmin.decide(found) == 0.04


@pytest.mark.parametrize("name", ["garbled.dat", "nan.dat", "cut.dat", "long.dat", "norows.dat", "column.dat",
                                  "header.dat", "offgrid.dat", "empty.dat", "absent.dat"])
def test_bad_sweep_data_raises(name):
    cell = cells.get("detrak__inv_1")
    with pytest.raises(vmin.VminError):
        vmin.read_sweep(CASES / name, cell, inverter_rows(), 0.05)


# deck

def test_walk_tests_every_output_against_its_band():
    lines = vmin.walk(inverter_rows(), 60)
    assert lines[:2] == ["step", "repeat 59"] and lines[-2:] == ["step", "end"]
    tests = [line for line in lines if "vecmax" in line]
    assert tests == ["let failing = failing + vecmax(v(o0_y) le (0.9 * v(vpwr)))",
                     "let failing = failing + vecmax(v(o1_y) ge (0.1 * v(vpwr)))"]


def test_one_step_runs_without_a_walk():
    assert vmin.walk(inverter_rows(), 1) == ["run"]


def typical_setup(folder):
    corner = spice.corner(TYPICAL)
    return vmin.Setup(corner.name, corner.vdd, spice.expanded_header(corner), INVERTER, folder)


def test_stopped_sweep_repeats_the_whole_sweep(tmp_path, monkeypatch):
    stopped = vmin.run("detrak__inv_1", typical_setup(tmp_path / "stopped"))
    assert all(s.passed for s in stopped[:-1]) and not stopped[-1].passed
    assert len(stopped) < len(vmin.grid(0.6))

    monkeypatch.setattr(vmin, "walk", lambda rows, count: ["run"])
    whole = vmin.run("detrak__inv_1", typical_setup(tmp_path / "whole"))
    assert len(whole) == len(vmin.grid(0.6))
    assert vmin.decide(stopped) == vmin.decide(whole)
    lines = (tmp_path / "stopped" / vmin.DATA).read_text().splitlines()
    assert lines == (tmp_path / "whole" / vmin.DATA).read_text().splitlines()[:len(lines)]


# command

def test_cell_not_in_the_function_table_fails(tmp_path, capsys):
    assert vmin.main(["detrak__nand9_1", "--corner", TYPICAL, "--dir", str(tmp_path)]) != 0
    assert "vmin_v" not in capsys.readouterr().out


def test_cell_without_logic_fails(tmp_path):
    assert vmin.main(["detrak__tap_1", "--corner", TYPICAL, "--dir", str(tmp_path)]) != 0


def test_unknown_corner_fails(tmp_path):
    assert vmin.main(["detrak__inv_1", "--corner", "xx_999C", "--dir", str(tmp_path)]) != 0


def test_no_corner_outside_signoff_fails():
    assert vmin.main(["detrak__inv_1"], environ={}) != 0


def test_incomplete_signoff_environment_fails(tmp_path):
    environ = signoff_environment(tmp_path, INVERTER)
    del environ["SIGNOFF_NETLIST"]
    assert vmin.main(["detrak__inv_1"], environ=environ) != 0


def test_missing_netlist_fails(tmp_path, capsys):
    environ = signoff_environment(tmp_path, tmp_path / "absent.spice")
    assert vmin.main(["detrak__inv_1"], environ=environ) != 0
    assert "vmin_v" not in capsys.readouterr().out


def test_netlist_without_supply_ports_fails(tmp_path):
    environ = signoff_environment(tmp_path, CASES / "noports.spice")
    assert vmin.main(["detrak__inv_1"], environ=environ) != 0


def test_ngspice_error_fails(tmp_path, capsys):
    environ = signoff_environment(tmp_path, CASES / "broken_inv.spice")
    assert vmin.main(["detrak__inv_1"], environ=environ) != 0
    assert "vmin_v" not in capsys.readouterr().out


def test_failure_at_vdd_prints_no_figure(tmp_path, capsys):
    environ = signoff_environment(tmp_path, INVERTER, vdd="0.05")
    assert vmin.main(["detrak__inv_1"], environ=environ) != 0
    captured = capsys.readouterr()
    assert "vmin_v" not in captured.out
    assert "fails at vdd" in captured.err


# hand check against plain operating points

def operating_point(folder, supply):
    folder.mkdir(parents=True)
    shutil.copy(CASES / "inv_op.sp", folder / "deck.sp")
    (folder / "header.spice").write_text(spice.header(spice.corner(TYPICAL)))
    shutil.copy(INVERTER, folder / "cell.spice")
    (folder / "supply.spice").write_text(f".param supply={supply:g}\n")
    found = spice.values(spice.run((folder / "deck.sp").read_text(), folder, "op"))
    return found["supply_v"], found["low_in_y"], found["high_in_y"]


def test_sweep_agrees_with_operating_points(tmp_path):
    setup = vmin.by_hand("detrak__inv_1", TYPICAL, tmp_path / "sweep")
    found = vmin.run("detrak__inv_1", setup)
    last = vmin.decide(found)
    first_failure = next(s for s in found if s.supply < last)
    for step in (next(s for s in found if s.supply == last), first_failure):
        supply, low_in, high_in = operating_point(tmp_path / f"op_{step.supply:g}", step.supply)
        assert supply == pytest.approx(step.supply, abs=1e-9)
        by_hand = low_in > 0.9 * supply and high_in < 0.1 * supply
        assert by_hand == step.passed, (step.supply, low_in, high_in)
