"""SUM's load and COUT's delay in PA2, at the slow corner, from the schematics."""

from pathlib import Path

import pytest

from detrak import spice

ROOT = Path(__file__).resolve().parent.parent
CORNER = "ss_n40C_0v60"
# a fanout of four inverters of the library, about 2 fF each
LOADS = (0.0, 9e-15)


def cout_delays(schematic, name, folder):
    """Delay from CIN rising to COUT rising with X=1, Y=0, for each load on SUM."""
    corner = spice.corner(CORNER)
    lines = [f"* COUT delay of {name} against the load on SUM", spice.header(corner).rstrip("\n"),
             f'.include "{schematic}"', f"vdd vpwr 0 {corner.vdd:g}", f"vx x 0 {corner.vdd:g}", "vy y 0 0",
             f"vc cin 0 pwl(0 0 10u 0 10.1u {corner.vdd:g})"]
    for index, load in enumerate(LOADS):
        lines += [f"x{index} x y cin cout{index} sum{index} 0 0 vpwr vpwr {name}",
                  f"csum{index} sum{index} 0 {load:g}", f"ccout{index} cout{index} 0 2f"]
    half = corner.vdd / 2
    lines += [".tran 10n 60u", ".control", "run"]
    for index in range(len(LOADS)):
        lines.append(f"meas tran d{index} trig v(cin) val={half:g} rise=1 targ v(cout{index}) val={half:g} rise=1")
        lines.append(f'echo "delay {index} $&d{index}"')
    lines += ["quit", ".endc", ".end", ""]
    text = spice.run("\n".join(lines), folder, "outputs")
    found = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "delay":
            found[int(words[1])] = float(words[2])
    assert sorted(found) == list(range(len(LOADS))), text[-2000:]
    return [found[i] for i in range(len(LOADS))]


def test_separate_final_stages_keep_cout_free_of_the_sum_load(tmp_path):
    free = cout_delays(ROOT / "cells" / "detrak__pa2_1.spice", "detrak__pa2_1", tmp_path / "pa2")
    chained = cout_delays(ROOT / "tests" / "cases" / "cells" / "detrak__pa2_chained.spice",
                          "detrak__pa2_chained", tmp_path / "chained")
    assert free[1] == pytest.approx(free[0], rel=0.02)
    # about 1.76 us unloaded and 2.31 us with the fanout of four on SUM
    assert chained[1] > 1.2 * chained[0]
