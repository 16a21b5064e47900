"""Rule-table values for the block flow: python -m detrak.flowvars > build/block/rules.tcl."""

import sys

from . import rules as rule_table


def tcl(rules):
    site = rules.site_width
    pitch, offset = rules.track_pitch, rules.track_offset
    block = rules.block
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
    for layer in rule_table.BLOCK_TRACKS:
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
