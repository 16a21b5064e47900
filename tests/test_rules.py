import re
from pathlib import Path

import pytest

from detrak import rules

CASES = Path(__file__).parent / "cases" / "rules"
TABLE = rules.DEFAULT.read_text()


def keys():
    found = []
    section = None
    for line in TABLE.splitlines():
        head = re.match(r"^\[(\w+)\]", line)
        if head:
            section = head.group(1)
            continue
        key = re.match(r'^"?([\w.]+)"?\s*=', line)
        if key:
            found.append((section, key.group(1)))
    return found


def test_table_loads_and_derives_the_channel():
    table = rules.load()
    assert table.lower_contact == (1.33, 1.5)
    assert table.upper_contact == (1.855, 2.025)
    assert table.psdm_edge == 2.135
    assert table.usable_tracks == list(range(1, 11))


@pytest.mark.parametrize("section, key", keys())
def test_missing_key_fails(tmp_path, section, key):
    pattern = re.compile(rf'^"?{re.escape(key)}"?\s*=.*$', re.M)
    lines = TABLE.split("\n")
    start = lines.index(f"[{section}]")
    kept = []
    current = None
    for line in lines:
        head = re.match(r"^\[(\w+)\]", line)
        if head:
            current = head.group(1)
        if current == section and pattern.match(line):
            continue
        kept.append(line)
    assert start >= 0
    path = tmp_path / "table.toml"
    path.write_text("\n".join(kept))
    with pytest.raises(rules.RuleError, match=re.escape(key)):
        rules.load(path)


def test_garbled_value_fails(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(TABLE.replace('"li.3" = 0.17', '"li.3" = "wide"'))
    with pytest.raises(rules.RuleError, match="li.3 is not a number"):
        rules.load(path)


def test_garbled_file_fails():
    with pytest.raises(rules.RuleError, match="cannot be parsed"):
        rules.load(CASES / "garbled.toml")


def test_table_of_another_kit_fails():
    with pytest.raises(rules.RuleError, match="missing section"):
        rules.load(CASES / "nokit.toml")


def test_missing_file_fails():
    with pytest.raises(rules.RuleError, match="no file"):
        rules.load(CASES / "absent.toml")


def test_cut_column_poly_spacing_at_the_limit(tmp_path):
    path = tmp_path / "table.toml"
    path.write_text(TABLE.replace("n_strip = [0.27, 1.14]", "n_strip = [0.27, 1.185]"))
    assert rules.load(path).lower_contact == (1.375, 1.545)
    path.write_text(TABLE.replace("n_strip = [0.27, 1.14]", "n_strip = [0.27, 1.19]"))
    with pytest.raises(rules.RuleError, match="poly.2 in a cut column"):
        rules.load(path)


@pytest.mark.parametrize("old, new, key", [
    ("min_width = 0.42", 'min_width = "0.42x"', "devices.min_width"),
    ("length = 0.15", "length = true", "devices.length"),
    ('nfet = "sky130_fd_pr__nfet_01v8_lvt"', "nfet = 3", "devices.nfet"),
    ("grid = 0.005", 'grid = "fine"', "kit.grid"),
    ('name = "sky130A"', 'name = ""', "kit.name"),
    ('site = "detrak12t"', "site = 12", "template.site"),
    ("tracks = 12", "tracks = 12.5", "template.tracks"),
    ("nwell_edge = 1.80", 'nwell_edge = "1.80"', "template.nwell_edge"),
    ("strap_width = 1.6", 'strap_width = "1.6"', "block.strap_width"),
])
def test_every_value_is_checked_for_type(tmp_path, old, new, key):
    assert TABLE.count(old) == 1
    path = tmp_path / "table.toml"
    path.write_text(TABLE.replace(old, new))
    with pytest.raises(rules.RuleError, match=re.escape(key)):
        rules.load(path)


@pytest.mark.parametrize("addition, key", [("[spare]\nx = 1\n", "[spare]"),
                                           ("", "devices.width")])
def test_unknown_keys_fail(tmp_path, addition, key):
    text = TABLE + "\n" + addition if addition else TABLE.replace("length = 0.15", "length = 0.15\nwidth = 1")
    path = tmp_path / "table.toml"
    path.write_text(text)
    with pytest.raises(rules.RuleError, match=re.escape(key)):
        rules.load(path)
