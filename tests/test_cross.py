import json
from pathlib import Path

import pytest

from detrak.solve.geometry import Template

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def template():
    return Template()


@pytest.fixture(scope="module")
def report():
    # the structure as make built it, which signoff/template.toml signs off
    path = ROOT / "build" / "structures" / "detrak__cross.json"
    assert path.is_file(), "run python -m detrak.structures first"
    return json.loads(path.read_text())


@pytest.mark.xfail(strict=True, reason="design review, case 83: the constructive router's pads close the lines "
                   "between the contacted columns, and X crosses beyond them")
def test_the_crossing_runs_between_contacted_columns(template, report):
    padded = {template.gate_line(p["column"]) for p in report["routing"]["pads"]}
    free = [line for line, track in report["routing"]["li1"]["X"] if track in template.channel_tracks]
    assert any(min(padded) < line < max(padded) for line in free)


def test_the_gate_input_crosses_the_channel_in_li1(template, report):
    routing = report["routing"]
    tracks = {track for _, track in routing["li1"]["X"]}
    assert set(template.channel_tracks) <= tracks
    heights = [template.track_ys[track] for track in tracks]
    for bottom, top in (template.n_strip, template.p_strip):
        assert any(bottom <= y <= top for y in heights)
    assert not routing["met1"]["X"] and not routing["met1_vertical"]["X"] and not routing["mcon"]["X"]
