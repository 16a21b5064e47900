import tomllib

import pytest

from detrak import cells, characterise, spice
from detrak.characterise import CharacteriseError

ROOT = spice.ROOT
CASES = ROOT / "tests" / "cases" / "characterise"
EXTRACTED = ROOT / "build" / "extracted"
TYPICAL = "tt_025C_0v60"
SLOW = "ss_n40C_0v60"
ROW = 3
LOAD = 3
AOI21 = cells.Cell("aoi21_case", "logic", ("A", "B", "C"), {"Y": "!((A&B)|C)"})
DUAL = cells.Cell("dual_case", "logic", ("A",), {"X": "A", "Y": "!A"})
INV = cells.get("detrak__inv_1")


def find(bench, pin, edge, **side):
    chosen = [case for case in bench.cases if case.pin == pin and case.edge == edge
              and all(dict(case.before)[name] == level for name, level in side.items())]
    assert len(chosen) == 1
    return chosen[0]


# one row at tt, shared by the comparisons

@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    benches = characterise.prepare([INV], EXTRACTED) + characterise.prepare([AOI21, DUAL], CASES)
    for number, bench in enumerate(benches):
        bench.tag = f"c{number}"
    session = characterise.simulate(benches, spice.corner(TYPICAL), tmp_path_factory.mktemp("typical"), rows=[ROW])
    return {bench.cell.name: bench for bench in benches}, session


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    corner = spice.corner(TYPICAL)
    deck = (CASES / "inv_grid_point.sp").read_text()
    deck = deck.replace("{models}", spice.header(corner).rstrip("\n"))
    deck = deck.replace("{netlist}", str(EXTRACTED / "detrak__inv_1.spice"))
    return spice.values(spice.run(deck, tmp_path_factory.mktemp("hand"), "hand"))


def test_index_point_is_the_hand_deck_point():
    index = characterise.INDEX[TYPICAL]
    assert index.slews[ROW] == pytest.approx(15e-9, rel=1e-9, abs=0)
    assert index.loads[LOAD] == pytest.approx(8e-15, rel=1e-9, abs=0)


def test_delay_and_slew_match_hand_deck(typical, hand):
    benches, session = typical
    bench = benches["detrak__inv_1"]
    tables, _ = characterise.arc_tables(INV, bench.cases, session, "Y", "A", [ROW])
    tolerance = 0.02
    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert tables[name][0][LOAD] == pytest.approx(hand[name], rel=tolerance, abs=0), name
    # rise and fall differ by far more than the tolerance, so a swapped edge fails
    assert hand["cell_rise"] / hand["cell_fall"] > 1 + 4 * tolerance
    assert hand["rise_transition"] / hand["fall_transition"] > 1 + 4 * tolerance


def test_pin_capacitance_is_charge_over_swing(typical, hand):
    benches, session = typical
    bench = benches["detrak__inv_1"]
    rise, fall = characterise.pin_capacitance(INV, bench.cases, session, "A", ROW, 0.6)
    assert rise == pytest.approx(hand["rise_capacitance"], rel=0.03, abs=0)
    assert 1.5e-15 < fall < 3e-15


def test_leakage_matches_operating_point(typical, hand):
    _, session = typical
    leakage = dict(session.leakage["detrak__inv_1"])
    assert set(leakage) == {"!A", "A"}
    assert leakage["!A"] == pytest.approx(hand["leakage_low"], rel=0.02, abs=0)
    assert leakage["A"] > 4 * leakage["!A"]


def test_slowest_side_state_is_taken(typical):
    benches, session = typical
    bench = benches["aoi21_case"]
    tables, _ = characterise.arc_tables(AOI21, bench.cases, session, "Y", "C", [ROW])
    sides = [find(bench, "C", 0, A=0, B=0), find(bench, "C", 0, A=0, B=1), find(bench, "C", 0, A=1, B=0)]
    delays = [session.measures["aoi21_case", case, ROW].delays["Y"][LOAD] for case in sides]
    assert max(delays) > 1.05 * min(delays)
    assert tables["cell_rise"][0][LOAD] == max(delays)


def test_two_outputs_share_the_energy(typical):
    benches, session = typical
    bench = benches["dual_case"]
    case = find(bench, "A", 1)
    whole = session.measures["dual_case", case, ROW].energy[LOAD]
    _, energy_x = characterise.arc_tables(DUAL, bench.cases, session, "X", "A", [ROW])
    _, energy_y = characterise.arc_tables(DUAL, bench.cases, session, "Y", "A", [ROW])
    assert energy_x["rise_power"][0][LOAD] == pytest.approx(whole / 2, rel=1e-9, abs=0)
    assert energy_y["fall_power"][0][LOAD] == pytest.approx(whole / 2, rel=1e-9, abs=0)


def test_slowest_takes_the_larger_entry_in_both_orders():
    first = [[1.0, 5.0], [3.0, 2.0]]
    second = [[2.0, 4.0], [3.5, 1.0]]
    assert characterise.slowest([first, second]) == [[2.0, 5.0], [3.5, 2.0]]
    assert characterise.slowest([second, first]) == [[2.0, 5.0], [3.5, 2.0]]


def test_slowest_rejects_tables_of_other_shapes():
    with pytest.raises(CharacteriseError):
        characterise.slowest([[[1.0, 2.0]], [[1.0]]])
    with pytest.raises(CharacteriseError):
        characterise.slowest([])


def test_cases_follow_the_function():
    found = characterise.cases(AOI21)
    assert len(found) == 10
    assert sum(case.pin == "C" for case in found) == 6
    xor = cells.Cell("xor_case", "logic", ("A", "B"), {"Y": "A^B"})
    rises = [case for case in characterise.cases(xor) if case.pin == "A" and ("Y", 1) in case.switching]
    assert {case.edge for case in rises} == {0, 1}
    with pytest.raises(CharacteriseError):
        characterise.cases(cells.Cell("idle_case", "logic", ("A", "B"), {"Y": "A"}))


def test_output_edge_settle_limit():
    times = [0.0, 1.0, 2.0, 3.0]
    assert characterise.output_edge(times, [0.0, 0.3, 0.5, 0.981 * 0.6], 0.6, 1)[0] > 0
    with pytest.raises(CharacteriseError):
        characterise.output_edge(times, [0.0, 0.3, 0.5, 0.979 * 0.6], 0.6, 1)
    with pytest.raises(CharacteriseError):
        characterise.output_edge(times, [0.6, 0.3, 0.1, 0.019 * 0.6 + 0.001], 0.6, 0)


def test_output_edge_thresholds():
    times = [0.0, 10.0]
    crossing, slew = characterise.output_edge(times, [0.6, 0.0], 0.6, 0)
    assert crossing == pytest.approx(5.0)
    assert slew == pytest.approx(6.0)


def test_charge_less_standing_current():
    times = [0.0, 1.0, 2.0, 3.0]
    assert characterise.charge(times, [1.0, 3.0, 1.0, 1.0]) == pytest.approx(2.0)
    assert characterise.charge(times, [1.0, 3.0, 1.0, 1.0], start=1.0) == pytest.approx(1.0)
    with pytest.raises(CharacteriseError):
        characterise.charge([0.0], [1.0])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(CharacteriseError):
        characterise.prepare([INV], tmp_path)


def test_netlist_with_other_ports_fails(tmp_path):
    (tmp_path / "detrak__inv_1.spice").write_text(".subckt detrak__inv_1 A Y VGND VPWR\n.ends\n")
    with pytest.raises(CharacteriseError):
        characterise.prepare([INV], tmp_path)


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.corner("nokit")
    with pytest.raises(spice.SpiceError):
        characterise.characterise(["detrak__inv_1"], "nokit", out=tmp_path, work=tmp_path)
    with pytest.raises(CharacteriseError):
        characterise.index_of(spice.Corner("nokit", "tt", 0.6, 25))
    assert characterise.main(["--corner", "nokit", "--out", str(tmp_path), "detrak__inv_1"]) == 1


@pytest.mark.parametrize("name", ["garbled_row.txt", "short_header.txt", "time_backwards.txt", "nan_value.txt"])
def test_garbled_waveform_fails(name):
    with pytest.raises(spice.SpiceError):
        spice.columns(CASES / name, 3)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(spice.SpiceError):
        spice.columns(tmp_path / "tran0.txt", 3)


def test_garbled_leakage_print_fails():
    bench = characterise.prepare([INV], EXTRACTED)[0]
    with pytest.raises(CharacteriseError):
        characterise.leakage_of((CASES / "garbled_leakage.txt").read_text(), [bench])


def test_short_transient_fails():
    bench = characterise.prepare([INV], EXTRACTED, only={("A", 1)})[0]
    index = characterise.INDEX[TYPICAL]
    run = characterise.schedule(bench, index, [0])[0]
    columns = [[0.0, run.window / 2]] + [[0.0, 0.0] for _ in run.probes]
    with pytest.raises(CharacteriseError):
        characterise.measure(run, columns, 0.6, index)
    with pytest.raises(CharacteriseError):
        characterise.measure(run, columns[:-1], 0.6, index)


def test_one_arc_at_ss(tmp_path):
    bench = characterise.prepare([INV], EXTRACTED, only={("A", 1)})
    session = characterise.simulate(bench, spice.corner(SLOW), tmp_path, rows=[0], leakage=False)
    print(f"one arc of detrak__inv_1 at {SLOW}: {session.transients} transient in {session.seconds:.2f} s")
    assert session.transients == 1
    delays = next(iter(session.measures.values())).delays["Y"]
    assert all(later > earlier for earlier, later in zip(delays, delays[1:]))


def test_model_section_is_written_out():
    text = spice.section(spice.corner(SLOW))
    assert ".lib" not in text
    assert any(line.startswith(".include") and line.endswith('corners/ss.spice"') for line in text.splitlines())
    with pytest.raises(spice.SpiceError):
        spice.section(spice.Corner("nokit", "nokit", 0.6, 25))


# sense groups of a non-unate arc, from a made-up session

XOR3 = cells.Cell("xor3_case", "logic", ("A", "B", "C"), {"Y": "A^B^C"})


def made_up_session(cell, delay_of=lambda case: 1e-9):
    """Every case of the cell at row 0, with the delay that delay_of(case) gives on every copy."""
    measures = {}
    for case in characterise.cases(cell):
        delay = delay_of(case)
        measures[cell.name, case, 0] = characterise.Measure(
            {"Y": [delay] * characterise.COPIES}, {"Y": [delay / 2] * characterise.COPIES},
            [1e-15] * characterise.COPIES, 2e-15 * (1 if case.edge else -1))
    leakage = {cell.name: [(characterise.when(state), 1e-15) for state in characterise.states(cell)]}
    return characterise.Session(measures, leakage)


def side(case):
    before = dict(case.before)
    return before["B"], before["C"]


@pytest.mark.parametrize("slow", [(0, 0), (1, 1)])
def test_each_sense_takes_its_own_slowest_side_state(slow):
    # A rising with B=C makes Y rise (positive); one of the two side states is slower
    def delay_of(case):
        if case.pin != "A":
            return 1e-9
        return 5e-9 if side(case) == slow else (3e-9 if side(case)[0] == side(case)[1] else 2e-9)
    session = made_up_session(XOR3, delay_of)
    cases_run = characterise.cases(XOR3)
    positive, _ = characterise.arc_tables(XOR3, cases_run, session, "Y", "A", [0], "positive_unate")
    negative, _ = characterise.arc_tables(XOR3, cases_run, session, "Y", "A", [0], "negative_unate")
    assert positive["cell_rise"][0][0] == 5e-9
    assert positive["cell_fall"][0][0] == 5e-9
    assert negative["cell_rise"][0][0] == 2e-9
    assert negative["cell_fall"][0][0] == 2e-9


@pytest.mark.parametrize("slow", [(0, 1), (1, 0)])
def test_negative_group_is_not_set_by_a_positive_side_state(slow):
    def delay_of(case):
        if case.pin != "A":
            return 1e-9
        return 7e-9 if side(case) == slow else 3e-9
    session = made_up_session(XOR3, delay_of)
    cases_run = characterise.cases(XOR3)
    positive, _ = characterise.arc_tables(XOR3, cases_run, session, "Y", "A", [0], "positive_unate")
    negative, _ = characterise.arc_tables(XOR3, cases_run, session, "Y", "A", [0], "negative_unate")
    assert negative["cell_rise"][0][0] == 7e-9
    assert positive["cell_rise"][0][0] == 3e-9


def test_non_unate_view_has_two_timing_groups_and_one_power_group_an_arc():
    session = made_up_session(XOR3)
    index = characterise.Index((1e-9,), (1e-15,), 1e-6)
    view = characterise.view(XOR3, characterise.cases(XOR3), session, spice.corner(TYPICAL), index, 1.0)
    assert [(t.related, t.sense) for t in view.timing] == [
        (pin, sense) for pin in "ABC" for sense in ("positive_unate", "negative_unate")]
    assert [(p.pin, p.related) for p in view.power] == [("Y", "A"), ("Y", "B"), ("Y", "C")]
    aoi = characterise.view(AOI21, characterise.cases(AOI21), made_up_session(AOI21), spice.corner(TYPICAL),
                            index, 1.0)
    assert [(t.related, t.sense) for t in aoi.timing] == [(pin, "negative_unate") for pin in "ABC"]


# leakage: the gmin floor and a second simulation

HA = cells.get("detrak__ha_1")


def leakage(corner, folder):
    benches = characterise.prepare([INV, HA], EXTRACTED)
    session = characterise.simulate(benches, spice.corner(corner), folder, rows=[])
    return {name: dict(states) for name, states in session.leakage.items()}


@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_tenfold_lower_gmin_moves_no_leakage_state_by_five_percent(corner, tmp_path, monkeypatch):
    chosen = leakage(corner, tmp_path / "chosen")
    monkeypatch.setattr(characterise, "GMIN", characterise.GMIN / 10)
    lower = leakage(corner, tmp_path / "lower")
    for name, states in chosen.items():
        for state, watts in states.items():
            print(f"{name} {state} at {corner}: {watts * 1e15:.4f} fW, {lower[name][state] * 1e15:.4f} fW "
                  "at a tenth of the gmin")
            assert lower[name][state] == pytest.approx(watts, rel=0.05, abs=0), (name, state)


# Until its tolerance was made relative alone, pytest.approx's absolute 1e-12 hid that at
# ss the session's operating point gives HA_1 with A=1 B=0 0.996 fW where the shifted one
# gives 0.889 fW under any tolerance tried; tighter tolerances in the session give
# 782 fW for the same state, so the session's value is not settled either.
@pytest.mark.parametrize("corner", [TYPICAL, pytest.param(SLOW, marks=pytest.mark.xfail(
    strict=True, reason="the session's leakage of HA_1 A&!B at ss is 12% above the shifted operating point"))])
def test_leakage_matches_a_shifted_operating_point(corner, tmp_path):
    one = spice.corner(corner)
    deck = (CASES / "ha_leakage.sp").read_text()
    deck = deck.replace("{models}", spice.header(one).rstrip("\n"))
    deck = deck.replace("{netlist}", str(EXTRACTED / "detrak__ha_1.spice")).replace("{vdd}", f"{one.vdd:g}")
    by_hand = spice.values(spice.run(deck, tmp_path / "hand", "hand"))["leakage"]
    states = leakage(corner, tmp_path / "session")["detrak__ha_1"]
    assert states["A&!B"] == pytest.approx(by_hand, rel=0.01, abs=0)
    # the neighbouring state differs by far more than the tolerance, so a swapped state fails
    assert abs(states["!A&B"] / states["A&!B"] - 1) > 0.1


def test_signoff_simulates_at_the_same_gmin_and_current_tolerance():
    options = tomllib.loads((ROOT / "signoff" / "detrak.toml").read_text())["spice"]["options"]
    values = dict(word.split("=") for word in options.split())
    assert float(values["gmin"]) == characterise.GMIN
    assert float(values["abstol"]) == characterise.ABSTOL


def test_the_schmitt_inverter_has_its_own_slow_slews():
    for name in ("tt_025C_0v60", "ss_n40C_0v60"):
        corner = spice.corner(name)
        library = characterise.index_of(corner)
        own = characterise.index_of(corner, "detrak__stinv_1")
        assert own.slews[0] == library.slews[0] and own.slews[-1] > 100 * library.slews[-1]
        assert own.loads == library.loads and own.settle == library.settle
    assert characterise.index_of(spice.corner("tt_025C_0v60"), "detrak__ha_1") is characterise.INDEX["tt_025C_0v60"]


def test_a_ramp_beyond_the_library_s_keeps_the_step_of_its_slowest_ramp():
    # ss: (1.2 us + 15 us / 0.6 + 120 us) / 50
    assert characterise.index_of(spice.corner(SLOW), "detrak__stinv_1").step == pytest.approx(2.924e-6, rel=1e-9)
    for name in (TYPICAL, SLOW):
        library = characterise.index_of(spice.corner(name))
        last = len(library.slews) - 1
        step = library.window(last) / characterise.STEPS
        just = characterise.Index((library.slews[last], library.slews[last] * 1.001), library.loads,
                                  library.settle, step)
        assert just.longest_step(0) == pytest.approx(step, rel=1e-12)
        assert just.window(1) / characterise.STEPS > step
        assert just.longest_step(1) == step
        own = characterise.index_of(spice.corner(name), "detrak__stinv_1")
        for row, slew in enumerate(own.slews):
            within = own.window(row) / characterise.STEPS
            assert own.longest_step(row) == (within if slew <= library.slews[last] else step)
        for row in range(len(library.slews)):
            assert library.longest_step(row) == library.window(row) / characterise.STEPS


def test_the_transient_takes_the_longest_step_of_its_row():
    corner = spice.corner(SLOW)
    bench = characterise.Bench(cells.get("detrak__stinv_1"), "c0", EXTRACTED / "detrak__stinv_1.spice",
                               ("A", "Y", "VGND", "VNB", "VPB", "VPWR"), characterise.cases(cells.get("detrak__stinv_1")))
    index = characterise.index_of(corner, "detrak__stinv_1")
    for row in (0, len(index.slews) - 1):
        run = characterise.schedule(bench, index, [row])[0]
        assert run.window == index.window(row)
        tran = [line for line in characterise.run_commands(run, 0, index, 0.6) if line.startswith("tran ")]
        assert float(tran[0].split()[-1]) == pytest.approx(index.longest_step(row), rel=1e-5)
    assert index.longest_step(0) < index.step < index.window(len(index.slews) - 1) / characterise.STEPS


def test_drives_of_four_and_two_have_loads_four_and_two_times_the_library_s():
    for name in ("tt_025C_0v60", "ss_n40C_0v60"):
        corner = spice.corner(name)
        library = characterise.index_of(corner)
        for cell, factor in (("detrak__inv_4", 4), ("detrak__buf_2", 2), ("detrak__inv_1", 1)):
            own = characterise.index_of(corner, cell)
            assert own.loads == pytest.approx([factor * load for load in library.loads], rel=1e-12, abs=0)
            assert own.slews == library.slews and own.settle == library.settle


def leakage_print(value, balance):
    return f"leak_c0_s0 = {value}\nbal_c0_s0 = {balance}\nleak_c0_s1 = 2e-13\nbal_c0_s1 = 1e-19\n"


def test_a_leakage_within_its_balance_is_zero_and_one_beyond_it_is_kept():
    tie = characterise.prepare([cells.get("detrak__tie_1")], EXTRACTED)[0]
    tie.tag = "c0"
    assert characterise.leakage_of(leakage_print("-1e-18", "1.1e-18"), [tie])["detrak__tie_1"] == [("", 0.0)]
    assert characterise.leakage_of(leakage_print("1e-18", "-1.1e-18"), [tie])["detrak__tie_1"] == [("", 0.0)]
    assert characterise.leakage_of(leakage_print("1.2e-18", "1.1e-18"), [tie])["detrak__tie_1"] == [("", 1.2e-18)]
    bench = characterise.prepare([INV], EXTRACTED)[0]
    bench.tag = "c0"
    assert characterise.leakage_of(leakage_print("1.2e-18", "1.1e-18"), [bench])["detrak__inv_1"][0] == ("!A", 1.2e-18)


# at ss_n40C_0v60 the balance of MFA_1 with X=1 Y=0 CIN=1 is 0.70 times its leakage (the
# session's operating points on build/extracted), so a zero there would hide a real state
@pytest.mark.parametrize("value, balance", [("1e-18", "1.1e-18"), ("-1e-18", "1.1e-18"), ("1e-18", "-1.1e-18")])
def test_a_leakage_of_a_cell_with_inputs_within_its_balance_fails(value, balance):
    bench = characterise.prepare([INV], EXTRACTED)[0]
    bench.tag = "c0"
    with pytest.raises(CharacteriseError, match="within the sources' balance"):
        characterise.leakage_of(leakage_print(value, balance), [bench])


def test_a_leakage_below_zero_beyond_its_balance_fails():
    bench = characterise.prepare([INV], EXTRACTED)[0]
    bench.tag = "c0"
    with pytest.raises(CharacteriseError, match="below zero"):
        characterise.leakage_of(leakage_print("-1.2e-18", "1.1e-18"), [bench])


def test_a_leakage_without_its_balance_fails():
    bench = characterise.prepare([INV], EXTRACTED)[0]
    bench.tag = "c0"
    with pytest.raises(CharacteriseError, match="no leakage printed"):
        characterise.leakage_of("leak_c0_s0 = 1e-15\nleak_c0_s1 = 2e-13\nbal_c0_s1 = 1e-19\n", [bench])


# TIE_1: every device has both ends on one level and no junction is biased, so by hand it
# leaks nothing, where INV_1 at the same corner leaks a resolved figure
@pytest.mark.parametrize("corner", [TYPICAL, SLOW])
def test_the_tie_cell_leaks_nothing_and_the_inverter_does(corner, tmp_path):
    benches = characterise.prepare([cells.get("detrak__tie_1"), INV], EXTRACTED)
    session = characterise.simulate(benches, spice.corner(corner), tmp_path, rows=[])
    assert session.leakage["detrak__tie_1"] == [("", 0.0)]
    assert all(watts > 1e-17 for _, watts in session.leakage["detrak__inv_1"])


def test_a_slow_cell_without_slews_for_the_corner_fails(monkeypatch):
    monkeypatch.setitem(characterise.SLOW_EDGES, "detrak__inv_1", {"ss_n40C_0v60": (1, 2, 3, 4, 5, 6, 7)})
    with pytest.raises(CharacteriseError, match="no slow-edge slews of detrak__inv_1"):
        characterise.index_of(spice.corner("tt_025C_0v60"), "detrak__inv_1")


# screening of side states

def screened_session(cell, delay_of, rows):
    """Every case at the rows, with the delay delay_of(case, row) on every copy and half of it as slew."""
    measures = {}
    for case in characterise.cases(cell):
        for row in rows:
            delay = delay_of(case, row)
            measures[cell.name, case, row] = characterise.Measure(
                {"Y": [delay] * characterise.COPIES}, {"Y": [delay / 2] * characterise.COPIES},
                [1e-15] * characterise.COPIES, 2e-15)
    return characterise.Session(measures, {cell.name: [("", 1e-15)]})


def sides(cases_run, pin):
    return sorted(tuple(level for name, level in case.before if name != pin) for case in cases_run if case.pin == pin)


def test_screening_rows_are_the_middle_and_longest_slew():
    assert characterise.screening_rows(characterise.INDEX[TYPICAL]) == [3, 6]
    assert characterise.screening_rows(characterise.index_of(spice.corner(SLOW), "detrak__stinv_1")) == [3, 6]


@pytest.mark.parametrize("slow", [(0, 1), (1, 0)])
def test_slowest_of_unequal_delays_is_run_in_full_in_both_orders(slow):
    # C switches Y with A, B at 00, 01 and 10
    def delay_of(case, row):
        return 5e-9 if case.pin == "C" and sides([case], "C")[0] == slow else 3e-9
    session = screened_session(AOI21, delay_of, [3, 6])
    chosen = characterise.slowest_side_states(AOI21.name, characterise.cases(AOI21), session.measures, [3, 6])
    assert sides(chosen, "C") == [slow, slow]


def test_side_state_slower_only_at_the_long_slew_reaches_the_table():
    # A=0 B=1 is slower at the long slew, A=1 B=0 at every other
    rows = list(range(7))

    def delay_of(case, row):
        if case.pin != "C":
            return 1e-9
        side = sides([case], "C")[0]
        if side == (0, 1):
            return 9e-9 if row == 6 else 2e-9
        return 4e-9 if side == (1, 0) else 1e-9
    session = screened_session(AOI21, delay_of, rows)
    chosen = characterise.slowest_side_states(AOI21.name, characterise.cases(AOI21), session.measures, [3, 6])
    assert sides(chosen, "C") == [(0, 1), (0, 1), (1, 0), (1, 0)]
    tables, _ = characterise.arc_tables(AOI21, chosen, session, "Y", "C", rows)
    assert [values[0] for values in tables["cell_rise"]] == [4e-9] * 6 + [9e-9]
    states = characterise.side_states(chosen, "Y", "C")
    assert states["rise"] == ["A=0 B=1", "A=1 B=0"]


def test_side_state_with_the_larger_slew_alone_is_run_in_full():
    def quick(case):
        return case.pin == "C" and sides([case], "C")[0] == (1, 0)
    session = screened_session(AOI21, lambda case, row: 2e-9 if quick(case) else 3e-9, [3, 6])
    for case in characterise.cases(AOI21):
        if quick(case):
            for row in (3, 6):
                session.measures[AOI21.name, case, row].slews["Y"] = [9e-9] * characterise.COPIES
    chosen = characterise.slowest_side_states(AOI21.name, characterise.cases(AOI21), session.measures, [3, 6])
    assert (1, 0) in sides(chosen, "C")


def test_group_with_one_side_state_is_run_in_full():
    # A switches Y only with B=1 and C=0
    session = screened_session(AOI21, lambda case, row: 2e-9, [3, 6])
    chosen = characterise.slowest_side_states(AOI21.name, characterise.cases(AOI21), session.measures, [3, 6])
    assert sides(chosen, "A") == [(1, 0), (1, 0)]
    assert sides(chosen, "B") == [(1, 0), (1, 0)]


def test_side_state_missing_from_the_screening_fails():
    session = screened_session(AOI21, lambda case, row: 2e-9, [3])
    with pytest.raises(CharacteriseError, match="aoi21_case: .* was not screened at row 6"):
        characterise.slowest_side_states(AOI21.name, characterise.cases(AOI21), session.measures, [3, 6])


def test_screening_run_that_never_crosses_names_cell_pin_and_side_state():
    bench = characterise.prepare([AOI21], CASES)[0]
    index = characterise.INDEX[TYPICAL]
    case = find(bench, "C", 1, A=0, B=1)
    run = next(run for run in characterise.schedule(bench, index, [6]) if run.case == case)
    # Y falls, and a trace that stays low has reached its rail but never crossed on the way
    columns = [[0.0, run.window]] + [[0.0, 0.0] for _ in run.probes]
    with pytest.raises(CharacteriseError, match=r"aoi21_case C rise with A=0 B=1 at slew 1\.8e-07 s.*never crosses"):
        characterise.measure(run, columns, 0.6, index)


def pin_a_groups(case):
    """(input edge, output edge) of a change of A in XOR3."""
    return case.edge, dict(case.switching)["Y"]


@pytest.mark.parametrize("slow", [{(0, 0), (0, 1)}, {(1, 1), (1, 0)}])
def test_each_output_edge_of_a_non_unate_input_keeps_its_own_slowest_side_state(slow):
    # the four groups of A lie far apart, so a group that took in another would lose its member
    base = {(1, 1): 2e-9, (1, 0): 6e-9, (0, 0): 3e-9, (0, 1): 7e-9}

    def delay_of(case, row):
        if case.pin != "A":
            return 1e-9
        return base[pin_a_groups(case)] + (0.5e-9 if side(case) in slow else 0)
    session = screened_session(XOR3, delay_of, [3, 6])
    chosen = characterise.slowest_side_states(XOR3.name, characterise.cases(XOR3), session.measures, [3, 6])
    found = sorted((pin_a_groups(case), side(case)) for case in chosen if case.pin == "A")
    wanted = sorted((pin_a_groups(case), side(case)) for case in characterise.cases(XOR3)
                    if case.pin == "A" and side(case) in slow)
    assert found == wanted
    assert len(found) == 4


@pytest.mark.parametrize("copy", [0, characterise.COPIES - 1])
def test_side_state_slowest_at_one_load_only_is_run_in_full(copy):
    # A=0 B=1 is the slowest change of C at one load, A=1 B=0 at every other
    def delay_of(case, row):
        if case.pin != "C":
            return 1e-9
        return {(0, 0): 1e-9, (0, 1): 2e-9, (1, 0): 3e-9}[sides([case], "C")[0]]
    session = screened_session(AOI21, delay_of, [3, 6])
    for case in characterise.cases(AOI21):
        if case.pin == "C" and sides([case], "C")[0] == (0, 1):
            for row in (3, 6):
                session.measures[AOI21.name, case, row].delays["Y"][copy] = 4e-9
    chosen = characterise.slowest_side_states(AOI21.name, characterise.cases(AOI21), session.measures, [3, 6])
    assert sides(chosen, "C") == [(0, 1), (0, 1), (1, 0), (1, 0)]


def c_falls(cell=AOI21):
    """The changes of C that make Y rise, in case order."""
    return [case for case in characterise.cases(cell) if case.pin == "C" and case.edge == 0]


@pytest.mark.parametrize("order", [(1, 2, 6), (6, 2, 1)])
def test_energy_is_the_mean_of_the_side_states_run(order):
    session = screened_session(AOI21, lambda case, row: 2e-9, [0])
    for case, femtojoules in zip(c_falls(), order):
        session.measures[AOI21.name, case, 0].energy = [femtojoules * characterise.FF] * characterise.COPIES
    _, energy = characterise.arc_tables(AOI21, characterise.cases(AOI21), session, "Y", "C", [0])
    assert energy["rise_power"][0] == pytest.approx([3 * characterise.FF] * characterise.COPIES, rel=1e-9, abs=0)


@pytest.mark.parametrize("order", [(1, 2, 6), (6, 2, 1)])
def test_pin_capacitance_is_the_mean_of_the_side_states_run(order):
    session = screened_session(AOI21, lambda case, row: 2e-9, [0])
    for case, femtocoulombs in zip(c_falls(), order):
        session.measures[AOI21.name, case, 0].charge = -femtocoulombs * 1e-15
    _, fall = characterise.pin_capacitance(AOI21, characterise.cases(AOI21), session, "C", 0, 0.6)
    assert fall == pytest.approx(3e-15 / 0.6, rel=1e-9, abs=0)


def test_timing_group_names_only_the_side_states_run_in_full():
    session = made_up_session(AOI21)
    kept = [case for case in characterise.cases(AOI21) if case.pin != "C" or sides([case], "C")[0] == (1, 0)]
    index = characterise.Index((1e-9,), (1e-15,), 1e-6)
    view = characterise.view(AOI21, kept, session, spice.corner(TYPICAL), index, 1.0)
    group = next(timing for timing in view.timing if timing.related == "C")
    assert group.states == {"rise": ["A=1 B=0"], "fall": ["A=1 B=0"]}


def test_screened_transition_matches_the_full_table_when_screening_keeps_the_slowest():
    # A=1 B=0 has the largest delay of C's changes at every point, A=0 B=1 the largest slew
    rows = list(range(7))

    def delay_of(case, row):
        if case.pin != "C":
            return 1e-9
        return {(0, 0): 1e-9, (0, 1): 2e-9, (1, 0): 3e-9}[sides([case], "C")[0]]
    session = screened_session(AOI21, delay_of, rows)
    for case in characterise.cases(AOI21):
        if case.pin == "C" and sides([case], "C")[0] == (0, 1):
            for row in rows:
                session.measures[AOI21.name, case, row].slews["Y"] = [5e-9] * characterise.COPIES
    every = characterise.cases(AOI21)
    chosen = characterise.slowest_side_states(AOI21.name, every, session.measures, [3, 6])
    screened, _ = characterise.arc_tables(AOI21, chosen, session, "Y", "C", rows)
    full, _ = characterise.arc_tables(AOI21, every, session, "Y", "C", rows)
    assert screened["cell_rise"] == full["cell_rise"]
    assert screened["rise_transition"] == full["rise_transition"]


def failing_run(monkeypatch, extra):
    """run_commands with extra(number) added to the run of C rising with A=0 B=1."""
    plain = characterise.run_commands

    def patched(run, number, index, vdd):
        lines = plain(run, number, index, vdd)
        if run.case.pin == "C" and run.case.edge == 1 and dict(run.case.before)["B"] == 1:
            lines += extra(number)
        return lines
    monkeypatch.setattr(characterise, "run_commands", patched)


@pytest.mark.parametrize("extra", [lambda number: ["alter cnone = 1p"],
                                   lambda number: [f"shell rm tran{number}.txt"]], ids=["error", "no waveform"])
def test_failed_run_names_cell_pin_and_side_state(tmp_path, monkeypatch, extra):
    bench = characterise.prepare([AOI21], CASES, only={("C", 1)})
    failing_run(monkeypatch, extra)
    with pytest.raises((CharacteriseError, spice.SpiceError), match=r"aoi21_case C rise with A=0 B=1"):
        characterise.simulate(bench, spice.corner(TYPICAL), tmp_path, rows=[6], leakage=False)
