"""Error tables of the adders and the 4-2 compressor, and the comparison with a
paper's table as printed."""

from pathlib import Path

import pytest

from detrak import celldoc, cells

CASES = Path(__file__).parent / "cases" / "celldoc"
APX42 = "detrak__apx42_1"
PA1 = "detrak__pa1_1"
MFA = "detrak__mfa_1"


def bits(vector):
    return "".join(str(level) for level in vector.values())


def test_compressor_errors_by_hand():
    # exact count of ones against 2 CARRY + SUM: 0011 and 1100 give 0 for 2, 1111 gives 2 for 4
    errors = cells.adder_errors(cells.get(APX42))
    assert [(bits(v), exact, distance) for v, _, exact, distance in errors] == [
        ("0011", 2, 2), ("1100", 2, 2), ("1111", 4, 2)]
    table = {bits(v): (outputs, value, exact) for v, outputs, value, exact in cells.error_table(cells.get(APX42))}
    assert len(table) == 16
    assert table["0111"] == ({"CARRY": 1, "SUM": 1}, 3, 3)
    assert table["1111"] == ({"CARRY": 1, "SUM": 0}, 2, 4)


def test_pa1_table_by_hand():
    # SUM = (X XNOR Y) CIN and COUT = X, counted by hand as X Y CIN: SUM COUT, 2 COUT + SUM, ones
    by_hand = {
        "000": (0, 0, 0, 0), "001": (1, 0, 1, 1), "010": (0, 0, 0, 1), "011": (0, 0, 0, 2),
        "100": (0, 1, 2, 1), "101": (0, 1, 2, 2), "110": (0, 1, 2, 2), "111": (1, 1, 3, 3),
    }
    table = {bits(v): (o["SUM"], o["COUT"], value, exact)
             for v, o, value, exact in cells.error_table(cells.get(PA1))}
    assert table == by_hand
    errors = cells.adder_errors(cells.get(PA1))
    assert [(bits(v), exact, distance) for v, _, exact, distance in errors] == [
        ("010", 1, 1), ("011", 2, 2), ("100", 1, 1)]


def test_mfa_table_by_hand_has_no_error():
    # the exact full adder, counted by hand as X Y CIN: SUM COUT, 2 COUT + SUM, ones
    by_hand = {
        "000": (0, 0, 0, 0), "001": (1, 0, 1, 1), "010": (1, 0, 1, 1), "011": (0, 1, 2, 2),
        "100": (1, 0, 1, 1), "101": (0, 1, 2, 2), "110": (0, 1, 2, 2), "111": (1, 1, 3, 3),
    }
    table = {bits(v): (o["SUM"], o["COUT"], value, exact)
             for v, o, value, exact in cells.error_table(cells.get(MFA))}
    assert table == by_hand
    assert cells.adder_errors(cells.get(MFA)) == []


def test_mfa_errors_from_levels_name_one_wrong_vector():
    # the same table read from levels, with SUM wrong at 110 only
    cell = cells.get(MFA)

    def levels(vector):
        outputs = cell.evaluate(vector)
        if bits(vector) == "110":
            outputs["SUM"] = 1
        return outputs
    errors = cells.adder_errors(cell, levels)
    assert [(bits(v), exact, distance) for v, _, exact, distance in errors] == [("110", 2, 1)]


def test_error_tables_refuse_other_cells_and_missing_levels():
    with pytest.raises(ValueError, match="not an adder or a compressor"):
        cells.error_table(cells.get("detrak__inv_1"))
    with pytest.raises(ValueError, match="no logic level"):
        cells.error_table(cells.get(APX42), lambda vector: {"SUM": 0, "CARRY": None})


def comparison(name, dc=None):
    return "\n".join(celldoc.paper_comparison(APX42, cells.get(APX42), dc, CASES / name))


def test_a_table_equal_to_the_equations_names_no_difference():
    text = comparison("apx42_equal.tsv")
    assert "the paper's table lists 3 (0011, 1100, 1111) in 16 rows." in text
    assert "differs" not in text and "not printed" not in text and "differently" not in text
    assert "Its SUM and CARRY are those of the equations in every row." in text


def test_a_flipped_sum_and_a_missing_row_are_named():
    text = comparison("apx42_one_row_off.tsv")
    assert "It prints no row for 1010." in text
    assert "Its SUM or CARRY differs from the equations in the row 0101." in text
    assert "It marks an error differently" not in text
    assert "Its difference is not the one that its own sum and carry give in the row 0101 (0 printed, 1 from them)." in text


@pytest.mark.parametrize("name, words", [
    ("apx42_garbled.tsv", "row 3 is not 6 values of 0 or 1 and a difference"),
    ("apx42_repeated.tsv", "row 3 repeats 0000"),
    ("apx42_bad_header.tsv", "the header is not X1 X2 X3 X4 sum carry difference"),
    ("apx42_missing.tsv", "No such file"),
])
def test_a_garbled_or_missing_paper_table_fails(name, words):
    with pytest.raises(celldoc.DocError, match=words):
        comparison(name)


def levels(flip=None):
    cell = cells.get(APX42)
    rows = []
    for vector, expected in cell.truth_table():
        got = dict(expected)
        if bits(vector) == flip:
            got["CARRY"] = 1 - got["CARRY"]
        rows.append((vector, expected, got, {pin: 0.0 for pin in got}))
    return {APX42: rows}


def test_the_dc_run_gives_the_same_table_or_names_the_rows():
    assert "over all 16 vectors gives the same table." in comparison("apx42_equal.tsv", levels())
    assert "gives another table, in the rows 0000." in comparison("apx42_equal.tsv", levels("0000"))


def test_the_dc_report_lists_the_compressor_errors():
    from detrak import dclogic
    text = dclogic.report(cells.get(APX42), levels()[APX42], "tt_025C_0v60")
    assert ("  compressor errors against the exact count of ones: X1=0 X2=0 X3=1 X4=1 (distance 2); "
            "X1=1 X2=1 X3=0 X4=0 (distance 2); X1=1 X2=1 X3=1 X4=1 (distance 2)") in text
    assert "compressor errors" not in dclogic.report(cells.get(APX42), levels("0000")[APX42], "tt_025C_0v60")
