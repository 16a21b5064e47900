import re
import subprocess

import pytest

from detrak import cells, liberty, verilog
from detrak.verilog import VerilogError
from test_liberty import CORNER, LOADS, SLEWS, sample_views

SPECIFY = re.compile(r"^\s*\((\w+) => (\w+)\) = \(([\d.]+), ([\d.]+)\);$", re.M)


@pytest.fixture
def typical(tmp_path):
    path = tmp_path / "typical.lib"
    path.write_text(liberty.write(CORNER, SLEWS, LOADS, sample_views()))
    return path


def test_specify_delay_is_a_table_entry(typical, tmp_path):
    written = verilog.write(["detrak__inv_1"], typical, tmp_path / "verilog")
    text = written[0].read_text()
    (pin, output, rise, fall), = SPECIFY.findall(text)
    assert (pin, output) == ("A", "Y")
    library = liberty.parse(typical.read_text())
    timing = library.one("cell", "detrak__inv_1").one("pin", "Y").one("timing")
    for kind, value in (("cell_rise", rise), ("cell_fall", fall)):
        _, _, rows = liberty.table(timing.one(kind), library)
        entries = [entry for values in rows for entry in values]
        assert float(value) == pytest.approx(rows[1][1], abs=5e-4)
        assert min(entries) <= float(value) <= max(entries)
    assert float(rise) != pytest.approx(float(fall))


def test_model_follows_function_table(typical, tmp_path):
    text = verilog.write(["detrak__inv_1"], typical, tmp_path)[0].read_text()
    assert text.startswith(f"// written by {verilog.GENERATOR}\n")
    assert "module detrak__inv_1 (A, Y, VGND, VNB, VPB, VPWR);" in text
    assert f"assign Y = {cells.render('!A', 'verilog')};" in text


def test_tap_module_has_supplies_only(tmp_path):
    text = verilog.write(["detrak__tap_1"], tmp_path / "absent.lib", tmp_path)[0].read_text()
    assert "module detrak__tap_1 (VGND, VPWR);" in text
    assert "specify" not in text


def test_icarus_applies_the_delays(typical, tmp_path):
    model = verilog.write(["detrak__inv_1"], typical, tmp_path)[0]
    (_, _, rise, fall), = SPECIFY.findall(model.read_text())
    bench = tmp_path / "bench.v"
    bench.write_text("`timescale 1ns/1ps\nmodule bench; reg a; wire y; detrak__inv_1 dut(.A(a), .Y(y));\n"
                     "initial begin a = 1; #100 a = 0; #200 a = 1; #200 $finish; end\n"
                     'always @(y) $display("Y %b %0t", y, $realtime);\nendmodule\n')
    subprocess.run(["iverilog", "-g2012", "-gspecify", "-o", str(tmp_path / "bench.vvp"), str(bench), str(model)],
                   check=True, capture_output=True, text=True)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "bench.vvp")], check=True, capture_output=True, text=True)
    changes = re.findall(r"^Y ([01]) (\d+)$", done.stdout, re.M)
    assert changes[-2:] == [("1", str(round((100 + float(rise)) * 1000))), ("0", str(round((300 + float(fall)) * 1000)))]


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(VerilogError):
        verilog.write(["detrak__inv_1"], tmp_path / "absent.lib", tmp_path)


def test_liberty_without_the_cell_fails(tmp_path):
    path = tmp_path / "tap_only.lib"
    path.write_text(liberty.write(CORNER, SLEWS, LOADS, sample_views()[1:]))
    with pytest.raises(VerilogError):
        verilog.write(["detrak__inv_1"], path, tmp_path)


def test_liberty_without_the_arc_fails(tmp_path):
    views = sample_views()
    views[0].timing = []
    path = tmp_path / "no_arc.lib"
    path.write_text(liberty.write(CORNER, SLEWS, LOADS, views))
    with pytest.raises(VerilogError):
        verilog.write(["detrak__inv_1"], path, tmp_path)


def test_unknown_cell_fails(typical, tmp_path):
    assert verilog.main(["--lib", str(typical), "--out", str(tmp_path), "detrak__nokit_1"]) == 1
