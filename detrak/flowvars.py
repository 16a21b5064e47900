"""Rule-table values for the block flow: python -m detrak.flowvars > build/block/rules.tcl."""

import sys
import tomllib
from pathlib import Path

from . import rules as rule_table

UPPER = ("met2", "met3", "met4", "met5")


def block_section(rules):
    data = tomllib.loads(Path(rules.path).read_text()).get("block")
    if not isinstance(data, dict):
        raise rule_table.RuleError("rule table: missing section [block]")
    for layer in UPPER:
        value = data.get(layer)
        if (not isinstance(value, list) or len(value) != 4
                or not all(isinstance(v, (int, float)) and v >= 0 for v in value)):
            raise rule_table.RuleError(f"rule table: block.{layer} must be four numbers")
    for key in ("strap_width", "strap_pitch"):
        if not isinstance(data.get(key), (int, float)) or data[key] <= 0:
            raise rule_table.RuleError(f"rule table: block.{key} must be a positive number")
    if data.get("strap_layer") not in UPPER:
        raise rule_table.RuleError("rule table: block.strap_layer must name a layer above met1")
    return data


def tcl(rules):
    site = rules.site_width
    pitch, offset = rules.track_pitch, rules.track_offset
    block = block_section(rules)
    lines = [
        "# written by python -m detrak.flowvars from the rule table",
        f"set site {rules.site}",
        f"set site_width {site}",
        f"set row_height {rules.height}",
        f"set tap_distance {rules.rule['lu.tap_distance']}",
        f"set rail_width {rules.met1_rail}",
        "proc detrak_tracks {} {",
        f"  make_tracks li1 -x_offset {site / 2} -x_pitch {site} -y_offset {offset} -y_pitch {pitch}",
        f"  make_tracks met1 -x_offset {rules.line_pitch} -x_pitch {rules.line_pitch}"
        f" -y_offset {offset} -y_pitch {pitch}",
    ]
    for layer in UPPER:
        x_offset, x_pitch, y_offset, y_pitch = block[layer]
        lines.append(f"  make_tracks {layer} -x_offset {x_offset} -x_pitch {x_pitch}"
                     f" -y_offset {y_offset} -y_pitch {y_pitch}")
    lines.append("}")
    lines += [f"set strap_layer {block['strap_layer']}", f"set strap_width {block['strap_width']}",
              f"set strap_pitch {block['strap_pitch']}"]
    return "\n".join(lines) + "\n"


def main():
    try:
        sys.stdout.write(tcl(rule_table.load()))
    except rule_table.RuleError as err:
        print(f"error: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
