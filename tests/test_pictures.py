import os
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from detrak import pictures

ROOT = Path(__file__).resolve().parent.parent
INVERTER = ROOT / "build" / "gds" / "detrak__inv_1.gds"
PNG_HEADER = b"\x89PNG\r\n\x1a\n"


def run_pictures(out_dir, *gds, environ=None):
    python = sys.executable
    env = dict(os.environ if environ is None else environ)
    env["PYTHONPATH"] = str(ROOT)
    return subprocess.run([python, "-m", "detrak.pictures", str(out_dir), *map(str, gds)], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def write_gds(path, *cells):
    library = gdstk.Library()
    for cell in cells:
        library.add(cell)
    library.write_gds(str(path))
    return path


def box_cell(name):
    cell = gdstk.Cell(name)
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=68, datatype=20))
    return cell


# picture of a built cell

def test_inverter_picture_is_a_png(tmp_path):
    assert INVERTER.is_file(), "run make cells first"
    result = run_pictures(tmp_path / "pictures", INVERTER)
    assert result.returncode == 0, result.stderr
    picture = tmp_path / "pictures" / "detrak__inv_1.png"
    assert picture.stat().st_size > 0
    assert picture.read_bytes()[:8] == PNG_HEADER


def test_one_picture_for_each_file(tmp_path):
    second = write_gds(tmp_path / "square.gds", box_cell("square"))
    result = run_pictures(tmp_path / "pictures", INVERTER, second)
    assert result.returncode == 0, result.stderr
    assert sorted(p.name for p in (tmp_path / "pictures").iterdir()) == ["detrak__inv_1.png", "square.png"]


# bad input

def test_missing_gds_fails(tmp_path):
    result = run_pictures(tmp_path / "pictures", tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "absent.gds" in result.stderr
    assert not list(tmp_path.glob("pictures/*.png"))


def test_missing_gds_among_good_ones_draws_nothing(tmp_path):
    result = run_pictures(tmp_path / "pictures", INVERTER, tmp_path / "absent.gds")
    assert result.returncode != 0
    assert not list(tmp_path.glob("pictures/*.png"))


def test_garbled_gds_fails(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a stream file\n")
    result = run_pictures(tmp_path / "pictures", garbled)
    assert result.returncode != 0
    assert not (tmp_path / "pictures" / "garbled.png").exists()


def test_two_top_cells_fail(tmp_path):
    gds = write_gds(tmp_path / "two.gds", box_cell("left"), box_cell("right"))
    result = run_pictures(tmp_path / "pictures", gds)
    assert result.returncode != 0
    assert "top cells" in result.stderr


def test_empty_top_cell_fails(tmp_path):
    gds = write_gds(tmp_path / "empty.gds", gdstk.Cell("empty"))
    result = run_pictures(tmp_path / "pictures", gds)
    assert result.returncode != 0


def test_same_name_twice_fails(tmp_path):
    (tmp_path / "other").mkdir()
    first = write_gds(tmp_path / "square.gds", box_cell("square"))
    second = write_gds(tmp_path / "other" / "square.gds", box_cell("square"))
    result = run_pictures(tmp_path / "pictures", first, second)
    assert result.returncode != 0
    assert not list(tmp_path.glob("pictures/*.png"))


def test_missing_layer_properties_fail(tmp_path):
    environ = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run_pictures(tmp_path / "pictures", INVERTER, environ=environ)
    assert result.returncode != 0
    assert "sky130A.lyp" in result.stderr


def test_unset_kit_root_fails():
    with pytest.raises(pictures.PictureError):
        pictures.layer_properties({})


def test_python_without_klayout_fails(tmp_path):
    blocked = tmp_path / "blocked" / "klayout"
    blocked.mkdir(parents=True)
    (blocked / "__init__.py").write_text("raise ImportError('klayout blocked for the test')\n")
    result = subprocess.run([sys.executable, "-m", "detrak.pictures", str(tmp_path / "pictures"),
                             str(INVERTER)], cwd=ROOT, capture_output=True, text=True,
                            env=dict(os.environ, PYTHONPATH=f"{blocked.parent}{os.pathsep}{ROOT}"))
    assert result.returncode != 0
    assert "no klayout module" in result.stderr
    assert not list(tmp_path.glob("pictures/*.png"))
