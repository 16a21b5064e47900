"""The cell reference: worst delays picked from a Liberty in both orders, and minimum supplies."""

from pathlib import Path

import pytest

from detrak import celldoc, cells, liberty

TEMPLATE = """library (case) {
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  lu_table_template ("delay_3x3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1, 2, 3");
    index_2 ("0.001, 0.002, 0.003");
  }
  cell ("detrak__ha_1") {
    pin ("A") { direction : "input"; capacitance : 0.002; }
    pin ("B") { direction : "input"; capacitance : 0.003; }
    pin ("COUT") { direction : "output";
      timing () { related_pin : "A";
        cell_rise ("delay_3x3") { values ("1, 2, 3", "4, %(middle_a)s, 6", "7, 8, %(first)s"); }
        cell_fall ("delay_3x3") { values ("1, 1, 1", "1, 1, 1", "1, 1, 1"); } } }
    pin ("SUM") { direction : "output";
      timing () { related_pin : "B";
        cell_rise ("delay_3x3") { values ("1, 2, 3", "4, %(middle_b)s, 6", "7, 8, %(second)s"); }
        cell_fall ("delay_3x3") { values ("1, 1, 1", "1, 1, 1", "1, 1, 1"); } } }
  }
}
"""


def text(first=9, second=9, middle_a=5, middle_b=5):
    return TEMPLATE % {"first": first, "second": second, "middle_a": middle_a, "middle_b": middle_b}


def delays(first, second, middle_a=5, middle_b=5):
    lib = liberty.parse(text(first, second, middle_a, middle_b))
    return celldoc.worst_delays(lib, "detrak__ha_1", cells.get("detrak__ha_1"))


def test_the_largest_entry_is_found_in_either_arc():
    assert delays(19, 11) == (5.0, 19.0)
    assert delays(11, 19) == (5.0, 19.0)


def test_the_largest_middle_entry_is_found_in_either_arc():
    assert delays(9, 9, 6.5, 5.5)[0] == 6.5
    assert delays(9, 9, 5.5, 6.5)[0] == 6.5


def test_pin_capacitance_in_femtofarads():
    lib = liberty.parse(text())
    caps = celldoc.pin_caps(lib, "detrak__ha_1", cells.get("detrak__ha_1"))
    assert caps == {"A": 0.002, "B": 0.003}
    assert celldoc.capacitance_scale(lib) == pytest.approx(1e-12)


def test_an_unknown_capacitance_unit_fails():
    lib = liberty.parse(text().replace('"pf"', '"nf"'))
    with pytest.raises(celldoc.DocError):
        celldoc.capacitance_scale(lib)


def test_paper_counts_name_the_paper_where_it_is_not_the_first():
    assert celldoc.paper_count("detrak__pa1_1") == " (the paper: 14, section 3.1)"
    assert celldoc.paper_count("detrak__mfa_1") == (
        " (Design and Analysis of Low Leakage 1-Bit Adder for Inexact Computing, section II: "
        "24 in the text, 28 in Table II)")
    assert celldoc.paper_count("detrak__inv_1") == ""


LEAKAGE = """library (case) {
  leakage_power_unit : "%(unit)s";
  cell ("detrak__tie_1") { cell_leakage_power : 2.5; }
}
"""


def test_leakage_in_femtowatts_from_the_library_s_unit():
    assert celldoc.leakage_text(liberty.parse(LEAKAGE % {"unit": "1pW"}), "detrak__tie_1") == "2500 fW"
    assert celldoc.leakage_text(liberty.parse(LEAKAGE % {"unit": "1nW"}), "detrak__tie_1") == "2500000 fW"


def test_an_unknown_leakage_unit_fails():
    with pytest.raises(celldoc.DocError, match="leakage_power_unit"):
        celldoc.leakage_text(liberty.parse(LEAKAGE % {"unit": "1fW"}), "detrak__tie_1")


# minimum functional supply from the sign-off run's spec/values.csv

VALUES = Path(__file__).parent / "cases" / "celldoc" / "values.csv"
FLOOR_CELLS = ["detrak__inv_1", "detrak__tie_1"]


def garbled(tmp_path, old, new):
    path = tmp_path / "values.csv"
    text = VALUES.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    return path


def test_supply_floors_at_both_corners():
    floors = celldoc.supply_floors(VALUES, FLOOR_CELLS)
    assert floors == {"detrak__inv_1": {"tt_025C_0v60": 0.16, "ss_n40C_0v60": 0.08},
                      "detrak__tie_1": {"tt_025C_0v60": 0.01, "ss_n40C_0v60": 0.01}}
    assert celldoc.supply_text(floors["detrak__inv_1"]) == "160 mV at tt_025C_0v60, 80 mV at ss_n40C_0v60"
    assert celldoc.supply_text(floors["detrak__tie_1"]) == (
        "10 mV at tt_025C_0v60 (the lowest step of the sweep), "
        "10 mV at ss_n40C_0v60 (the lowest step of the sweep)")


def test_a_supply_just_above_the_lowest_step_is_not_marked():
    assert celldoc.supply_text({"tt_025C_0v60": 0.02}) == "20 mV at tt_025C_0v60"


def test_a_missing_values_file_fails(tmp_path):
    with pytest.raises(celldoc.DocError, match="signoff run signoff/detrak.toml"):
        celldoc.supply_floors(tmp_path / "values.csv", FLOOR_CELLS)


def test_a_cell_or_corner_without_a_row_fails(tmp_path):
    with pytest.raises(celldoc.DocError, match="detrak__ha_1 at tt_025C_0v60"):
        celldoc.supply_floors(VALUES, FLOOR_CELLS + ["detrak__ha_1"])
    path = garbled(tmp_path, "vmin_inv_1,ss_n40C_0v60,0.08,V,layout\n", "")
    with pytest.raises(celldoc.DocError, match="detrak__inv_1 at ss_n40C_0v60"):
        celldoc.supply_floors(path, FLOOR_CELLS)


@pytest.mark.parametrize("old, new", [
    ("row,where,value,unit,netlist", "row,where,value,unit"),
    ("ss_n40C_0v60,0.08,V,layout", "ss_n40C_0v60,0.08,V"),
    ("ss_n40C_0v60,0.08,", "ss_n40C_0v60,,"),
    ("ss_n40C_0v60,0.08,", "ss_n40C_0v60,nan,"),
    ("ss_n40C_0v60,0.08,", "ss_n40C_0v60,0.08 V,"),
    ("ss_n40C_0v60,0.08,", "ss_n40C_0v60,-0.08,"),
    ("ss_n40C_0v60,0.08,V", "ss_n40C_0v60,0.08,mV"),
    ("ss_n40C_0v60,0.08,V,layout", "ss_n40C_0v60,0.08,V,schematic"),
    ("vmin_tie_1,tt_025C_0v60,0.01,V,layout", "vmin_tie_1,ss_n40C_0v60,0.01,V,layout"),
])
def test_a_garbled_values_file_fails(tmp_path, old, new):
    with pytest.raises(celldoc.DocError):
        celldoc.supply_floors(garbled(tmp_path, old, new), FLOOR_CELLS)
