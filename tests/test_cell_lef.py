import re
from pathlib import Path

from tooling import run_tool

ROOT = Path(__file__).resolve().parents[1]
CELLS = [ROOT / "cells" / "inibit_inlatch.spice", ROOT / "cells" / "inibit_latchen.spice"]


def macros(text):
    found = {}
    for block in re.findall(r"^MACRO (\S+)\n(.*?)^END \1$", text, flags=re.MULTILINE | re.DOTALL):
        name, body = block
        size = re.search(r"SIZE (\S+) BY (\S+) ;", body)
        pins = {}
        for pin, pin_body in re.findall(r"^  PIN (\S+)\n(.*?)^  END \1$", body, flags=re.MULTILINE | re.DOTALL):
            rects = [tuple(map(float, rect)) for rect in re.findall(r"RECT (\S+) (\S+) (\S+) (\S+) ;", pin_body)]
            pins[pin] = (re.search(r"LAYER (\S+) ;", pin_body).group(1), rects, pin_body)
        found[name] = (float(size.group(1)), float(size.group(2)), pins, body)
    return found


def test_abstracts_on_the_site_grid(tmp_path):
    output = tmp_path / "cells.lef"
    result = run_tool("cell_lef.py", *CELLS, "-o", output)
    assert result.returncode == 0, result.stderr
    found = macros(output.read_text())
    assert set(found) == {"inibit_inlatch", "inibit_latchen"}
    for name, (width, height, pins, body) in found.items():
        assert height == 2.72
        assert abs(width / 0.46 - round(width / 0.46)) < 1e-9
        assert "SITE unithd" in body and "OBS" in body
        assert pins["VDD"][1] == [(0.0, 2.48, width, 2.96)]
        assert pins["VSS"][1] == [(0.0, -0.24, width, 0.24)]
        for pin, (layer, rects, _) in pins.items():
            if pin in ("VDD", "VSS"):
                continue
            (left, bottom, right, top), = rects
            assert layer == "met1"
            assert 0 < left < right < width and 0.24 + 0.14 <= bottom < top <= 2.48 - 0.14
    assert set(found["inibit_inlatch"][2]) == {"D", "G", "GB", "Q", "VDD", "VSS"}
    assert set(found["inibit_latchen"][2]) == {"CLK", "RDENF", "WRENF", "G", "GB", "VDD", "VSS"}


def test_antenna_areas_from_the_netlist(tmp_path):
    output = tmp_path / "cells.lef"
    assert run_tool("cell_lef.py", *CELLS, "-o", output).returncode == 0
    pins = macros(output.read_text())["inibit_inlatch"][2]
    # D drives the input inverter, 0.84 x 0.15 and 0.42 x 0.15 um
    assert "ANTENNAGATEAREA 0.1890 ;" in pins["D"][2]
    assert "ANTENNADIFFAREA" in pins["Q"][2] and "ANTENNAGATEAREA" not in pins["Q"][2]


def test_missing_cell_fails(tmp_path):
    result = run_tool("cell_lef.py", ROOT / "cells" / "nokit_latch.spice", "-o", tmp_path / "cells.lef")
    assert result.returncode != 0
    assert "no width is set" in result.stderr or "No such file" in result.stderr
    assert not (tmp_path / "cells.lef").exists()
