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
    assert (table.lower_track, table.upper_track, table.channel_tracks) == (3, 5, [4])
    assert table.lower_contact == (1.105, 1.275)
    assert table.upper_contact == (1.785, 1.955)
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


def load_with(tmp_path, old, new):
    assert TABLE.count(old) == 1
    path = tmp_path / "table.toml"
    path.write_text(TABLE.replace(old, new))
    return rules.load(path)


def test_lower_row_keeps_licon14_from_the_n_strip_at_the_limit(tmp_path):
    # a contact centred on track 3 starts at 1.105 um, 0.19 um above an n strip ending at 0.915
    assert load_with(tmp_path, "n_strip = [0.27, 0.915]", "n_strip = [0.27, 0.915]").lower_track == 3
    with pytest.raises(rules.RuleError, match="a free track between the gate contact rows"):
        load_with(tmp_path, "n_strip = [0.27, 0.915]", "n_strip = [0.27, 0.92]")


def test_upper_row_keeps_licon9_from_psdm_at_the_limit(tmp_path):
    # psdm starts 0.125 below the p strip; a contact on track 5 ends at 1.955, 0.11 below 2.065
    assert load_with(tmp_path, "p_strip = [2.26, 3.81]", "p_strip = [2.19, 3.81]").upper_track == 5
    with pytest.raises(rules.RuleError, match="a free track between the gate contact rows"):
        load_with(tmp_path, "p_strip = [2.26, 3.81]", "p_strip = [2.185, 3.81]")


def test_free_track_keeps_li3_from_the_pads_at_the_limit(tmp_path):
    # li1 on track 4 starts 0.17 um above the lower pad's li1
    assert load_with(tmp_path, '"li.3" = 0.17 ', '"li.3" = 0.17 ').channel_tracks == [4]
    with pytest.raises(rules.RuleError, match="li.3 between a gate pad and the free track"):
        load_with(tmp_path, '"li.3" = 0.17 ', '"li.3" = 0.175 ')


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
