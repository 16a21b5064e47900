import pytest

from detrak import liberty, screencheck, spice

ROOT = spice.ROOT
DECK = ROOT / "tests" / "cases" / "characterise" / "stinv_slow_edge.sp"
NETLIST = ROOT / "build" / "extracted" / "detrak__stinv_1.spice"
COMMITTED = ROOT / "lib" / "detrak__ss_n40C_0v60.lib"
SLOW = "ss_n40C_0v60"
CELL = "detrak__stinv_1"
START = 1.2e-6
SETTLE = 120e-6
LOADS = (1e-15, 2e-15)
LIMIT = 0.05
# the two longest slews of the cell at ss, each with a longest step of at most a sixteenth
# of its fastest output edge there (about 350 ns at 400 us, 730 ns at 2 ms)
STEPS = {400e-6: 20e-9, 2000e-6: 40e-9}
KINDS = ("cell_fall", "fall_transition", "cell_rise", "rise_transition")


def simulate(slew, step, folder):
    ramp = slew / 0.6
    fields = {"models": spice.header(spice.corner(SLOW)).rstrip("\n"), "netlist": NETLIST,
              "start": f"{START:.9g}", "end": f"{START + ramp:.9g}", "middle": f"{START + ramp / 2:.9g}",
              "stop": f"{START + ramp + SETTLE:.9g}", "step": f"{step:.6g}", "first": f"{step / 10:.6g}"}
    deck = DECK.read_text()
    for name, value in fields.items():
        deck = deck.replace("{" + name + "}", str(value))
    values = spice.values(spice.run(deck, folder, "slow_edge"))
    assert values["final_1"] < 0.01 and values["final_3"] > 0.59
    return {(kind, copy): values[f"{kind}_{copy + 1}"] for kind in KINDS for copy in range(len(LOADS))}


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    found = {}
    for slew, step in STEPS.items():
        for share in (1, 0.5):
            found[slew, share] = simulate(slew, step * share, tmp_path_factory.mktemp("slow_edge"))
    return found


@pytest.fixture(scope="module")
def committed():
    library = liberty.parse(COMMITTED.read_text())
    tables = screencheck.timing_tables(library, CELL)
    return tables, liberty.time_scale(library)


@pytest.mark.parametrize("slew", list(STEPS))
def test_each_edge_spans_sixteen_steps(runs, slew):
    for kind in ("fall_transition", "rise_transition"):
        for copy in range(len(LOADS)):
            assert runs[slew, 1][kind, copy] >= 16 * STEPS[slew], (kind, copy)


@pytest.mark.parametrize("slew", list(STEPS))
def test_halving_the_step_moves_no_entry_by_half_a_percent(runs, slew):
    for key, value in runs[slew, 1].items():
        assert runs[slew, 0.5][key] == pytest.approx(value, rel=0.005, abs=0), key


@pytest.mark.parametrize("slew", list(STEPS))
@pytest.mark.parametrize("kind", KINDS)
def test_the_committed_slow_corner_entries_re_simulate_within_five_percent(runs, committed, slew, kind):
    tables, scale = committed
    slews, loads, rows = tables["Y", "A", "negative_unate", kind]
    row = min(range(len(slews)), key=lambda k: abs(slews[k] * scale - slew))
    assert slews[row] * scale == pytest.approx(slew, rel=1e-6)
    for copy, load in enumerate(LOADS):
        column = loads.index(min(loads, key=lambda value: abs(value * 1e-12 - load)))
        assert loads[column] * 1e-12 == pytest.approx(load, rel=1e-6)
        table = rows[row][column] * scale
        simulated = runs[slew, 1][kind, copy]
        assert abs(table - simulated) <= max(LIMIT * simulated, 2e-12), \
            f"{kind} at slew {slew:g} s, load {load:g} F: Liberty {table:.4g} s, re-simulated {simulated:.4g} s"
