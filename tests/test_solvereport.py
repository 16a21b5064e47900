import json
from pathlib import Path

import pytest

from detrak import solvereport
from detrak.solve.geometry import Template

CASES = Path(__file__).parent / "cases" / "solvereport"


def run(capsys, *cells):
    code = solvereport.main(["--build", str(CASES), *cells])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def block(out, cell):
    """The lines of one cell's block, its head line first."""
    lines = out.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(f"{cell}:"))
    end = next((i for i in range(start + 1, len(lines)) if not lines[i].startswith(" ")), len(lines))
    return lines[start:end]


def routing(cell):
    data = json.loads((CASES / "solve" / f"{cell}.json").read_text())["routing"]
    return ({net: [tuple(e) for e in edges] for net, edges in data["met1"].items()},
            {net: [tuple(e) for e in edges] for net, edges in data["met1_vertical"].items()})


def test_cases_use_the_row_template():
    template = Template()
    assert template.row_tracks == {"lower": 3, "upper": 5}
    assert template.channel_tracks == [4]
    assert template.site == 460


# the report

def test_one_net_crosses_and_one_does_not(capsys):
    code, out, err = run(capsys, "case__cross")
    assert code == 0, err
    lines = block(out, "case__cross")
    assert lines[0] == "case__cross: 3 sites, built in 9.4 s"
    assert "  met1 across the gate channel: 1 net (A)" in lines
    assert "  met1 obstructions in the LEF: 2" in lines


def test_stages_in_order_with_status_and_times(capsys):
    _, out, _ = run(capsys, "case__cross")
    rows = [line.split() for line in block(out, "case__cross")[2:5]]
    assert rows == [["placement", "OPTIMAL", "0.004", "0.0"],
                    ["pin", "access", "FEASIBLE", "0.500", "0.6", "kept"],
                    ["shortest", "wiring", "UNKNOWN", "10.000", "8.1"]]


def test_met1_from_row_to_row_exactly_crosses(capsys):
    # A runs from track 3 to track 5; B stops on the channel track, C starts on it
    code, out, err = run(capsys, "case__edge")
    assert code == 0, err
    lines = block(out, "case__edge")
    assert lines[0] == "case__edge: 4 sites, built in 4.6 s"
    assert "  met1 across the gate channel: 1 net (A)" in lines
    assert lines[4].split() == ["shortest", "wiring", "OPTIMAL", "2.500", "3.9", "kept"]


def test_crossings_counted_by_hand():
    horizontal, vertical = routing("case__jog")
    # by hand, with the lower row on track 3 and the upper row on track 5:
    # A  vertical 3-4 on line 1, horizontal on track 4 from line 1 to 2, vertical 4-5 on
    #    line 2: one piece from track 3 to track 5, crosses
    # B  vertical 2-4 on line 3 and vertical 4-6 on line 4, with no met1 between them on
    #    track 4: two pieces, neither reaches both rows, does not cross
    # C  horizontal on track 4 only, does not cross
    # D  vertical 1-8 on line 10, crosses
    # two nets, A and D
    assert solvereport.channel_crossings(horizontal, vertical, 3, 5) == ("A", "D")


def test_hand_count_in_the_report(capsys):
    code, out, err = run(capsys, "case__jog")
    assert code == 0, err
    lines = block(out, "case__jog")
    assert "  met1 across the gate channel: 2 nets (A, D)" in lines
    assert "  met1 obstructions in the LEF: 3" in lines


def test_template_cell_has_no_stages_and_no_routing(capsys):
    code, out, err = run(capsys, "case__tap")
    assert code == 0, err
    assert block(out, "case__tap") == [
        "case__tap: 1 site, built in 0.0 s, drawn from the row template",
        "  no solve stages",
        "  met1 across the gate channel: not routed",
        "  met1 obstructions in the LEF: 0",
    ]


def test_cells_in_the_order_given(capsys):
    code, out, _ = run(capsys, "case__tap", "case__edge", "case__cross")
    assert code == 0
    heads = [line.split(":")[0] for line in out.splitlines() if not line.startswith(" ")]
    assert heads == ["case__tap", "case__edge", "case__cross"]


# what cannot be read

@pytest.mark.parametrize("cell, file, words", [
    ("case__absent", "solve/case__absent.json", "no solve report"),
    ("case__garbled", "solve/case__garbled.json", "cannot be read"),
    ("case__no_stages", "solve/case__no_stages.json", "routing_stages is missing"),
    ("case__no_lef", "lef/case__no_lef.lef", "no LEF file"),
    ("case__garbled_lef", "lef/case__garbled_lef.lef", "statement without exactly one closing ';'"),
])
def test_unreadable_input_fails_naming_the_file(capsys, cell, file, words):
    code, out, err = run(capsys, cell)
    assert code == 1
    assert str(CASES / file) in err
    assert words in err
    assert out == ""


def test_one_unreadable_cell_prints_no_report(capsys):
    code, out, err = run(capsys, "case__cross", "case__no_lef", "case__edge")
    assert code == 1
    assert out == ""
    assert err.count("error:") == 1


def test_routing_edge_that_is_not_a_pair_fails(tmp_path, capsys):
    for folder in ("solve", "lef"):
        (tmp_path / folder).mkdir()
    data = json.loads((CASES / "solve" / "case__edge.json").read_text())
    data["routing"]["met1_vertical"]["A"] = [[1, 3, 4]]
    (tmp_path / "solve" / "case__edge.json").write_text(json.dumps(data))
    (tmp_path / "lef" / "case__edge.lef").write_text((CASES / "lef" / "case__edge.lef").read_text())
    code = solvereport.main(["--build", str(tmp_path), "case__edge"])
    err = capsys.readouterr().err
    assert code == 1
    assert "routing.met1_vertical.A is not a list of [line, track]" in err


def test_hints_and_the_router_are_reported(capsys):
    code, out, err = run(capsys, "case__hinted")
    assert code == 0, err
    lines = block(out, "case__hinted")
    assert "    router hint, 7 rounds, 0.3 s; hinted by router, 0 variables changed, wire cost 40 in the hint " \
           "and 40 in the result" in lines
    assert "    hinted by pin access, 12 variables changed, wire cost 40 in the hint and 34 in the result" in lines


def test_a_hint_of_the_wrong_type_fails(capsys):
    code, _, err = run(capsys, "case__badhint")
    assert code == 1 and "routing_stages[0].hint is not a name or null" in err


def test_the_schematic_order_of_paired_gates_is_reported(capsys):
    code, out, err = run(capsys, "case__paired", "case__paired_nohint", "case__hinted")
    assert code == 0, err
    assert "    paired gates, hinted by the schematic order in 6 columns" in block(out, "case__paired")
    assert ("    paired gates, no hint (the schematic order needs 40 columns, over the 34 of the model)"
            in block(out, "case__paired_nohint"))
    assert not any("paired" in line for line in block(out, "case__hinted"))


def test_hint_columns_of_the_wrong_type_fail(capsys):
    code, _, err = run(capsys, "case__paired_bad")
    assert code == 1 and "placement_solve.hint_columns is not a number of columns or a reason" in err
