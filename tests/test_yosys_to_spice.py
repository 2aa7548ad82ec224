import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TOOL = ROOT / "tools" / "yosys_to_spice.py"
CASES = ROOT / "tests" / "cases"
KIT_SPICE = (Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
             / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def run(case, tmp_path, *options):
    output = tmp_path / "out.spice"
    source = case if isinstance(case, Path) else CASES / case
    result = subprocess.run(
        [sys.executable, str(TOOL), str(source), "-o", str(output), *options],
        capture_output=True, text=True, cwd=ROOT)
    text = output.read_text() if output.exists() else None
    return result, text


def kit_pins(cell):
    """Pin order of a cell as the kit's own .subckt line gives it."""
    assert KIT_SPICE.is_file(), f"kit SPICE not found: {KIT_SPICE}"
    for line in KIT_SPICE.read_text().splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            return words[2:]
    raise AssertionError(f"{cell} not in {KIT_SPICE}")


def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.startswith("X")}


def subckt_line(text):
    return next(line.split() for line in text.splitlines() if line.lower().startswith(".subckt"))


# NORMAL OUTPUT

def test_pins_follow_kit_order(tmp_path):
    result, text = run("yosys_pin_order.json", tmp_path)
    assert result.returncode == 0, result.stderr

    pins = kit_pins("sky130_fd_sc_hd__and2_1")
    assert pins == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
    rails = {"VGND": "VSS", "VNB": "VSS", "VPB": "VDD", "VPWR": "VDD"}
    wanted = [{"A": "P", "B": "Q", "X": "Y"}.get(pin, rails.get(pin)) for pin in pins]
    assert instances(text) == {"X1": wanted + ["sky130_fd_sc_hd__and2_1"]}


def test_header_and_subckt(tmp_path):
    result, text = run("yosys_pin_order.json", tmp_path)
    assert result.returncode == 0, result.stderr

    first = text.splitlines()[0]
    assert first.startswith("*")
    assert "tools/yosys_to_spice.py" in first and "rtl/inibit_ctrl.sv" in first
    assert subckt_line(text) == [".subckt", "pin_order", "P", "Q", "Y", "VDD", "VSS"]
    assert text.rstrip().splitlines()[-1] == ".ends pin_order"
    assert "sky130_fd_sc_hd__and2_1 A B" not in text  # no kit cell bodies


def test_constants_go_to_rails(tmp_path):
    result, text = run("yosys_constant.json", tmp_path)
    assert result.returncode == 0, result.stderr

    cells = instances(text)
    flop = dict(zip(kit_pins("sky130_fd_sc_hd__dfrtn_1"), cells["Xarmed"]))
    assert flop["D"] == "VDD" and flop["RESET_B"] == "VDD" and flop["CLK_N"] == "CLK_N"
    gate = dict(zip(kit_pins("sky130_fd_sc_hd__and2_1"), cells["X2"]))
    assert gate["B"] == "VSS" and gate["X"] == "LOW"


def test_bus_and_bracketed_names(tmp_path):
    result, text = run("yosys_bus_names.json", tmp_path)
    assert result.returncode == 0, result.stderr

    assert subckt_line(text)[2:] == ["A0", "A1", "AQ0", "AQ1", "VDD", "VSS"]
    assert "[" not in text and "]" not in text and "\\" not in text and "$" not in text
    cells = instances(text)
    assert cells["X1"][0] == "A0" and cells["X1"][-2] == "stage1"
    assert cells["X3"][-2] == "odd_name3"
    assert cells["X4"][-2] == cells["X5"][0] == "n8"


def test_port_order_option(tmp_path):
    order = "VDD VSS Y Q P"
    result, text = run("yosys_pin_order.json", tmp_path, "--ports", order)
    assert result.returncode == 0, result.stderr
    assert subckt_line(text)[2:] == order.split()


def test_counts_printed(tmp_path):
    result, _ = run("yosys_constant.json", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "2 cells" in result.stdout and "transistors" in result.stdout


def test_own_cell_follows_its_subckt(tmp_path):
    result, text = run("yosys_own_cell.json", tmp_path, "--cells", str(ROOT / "cells" / "inibit_inlatch.spice"))
    assert result.returncode == 0, result.stderr

    # the cell's own port order, with its VDD and VSS on the rails
    assert instances(text) == {"Xlatch_d": ["D", "G", "GB", "Q", "VDD", "VSS", "inibit_inlatch"]}
    assert "1 cells, 10 transistors" in result.stdout


def test_help():
    result = subprocess.run([sys.executable, str(TOOL), "--help"], capture_output=True, text=True)
    assert result.returncode == 0
    assert "--kit-spice" in result.stdout and "--ports" in result.stdout


# FAILURES

@pytest.mark.parametrize("case, options, message", [
    ("yosys_missing_cell.json", [], "$_DLATCH_P_, which is not in the kit SPICE"),
    ("yosys_own_cell.json", [], "inibit_inlatch, which is not in the kit SPICE or a --cells file"),
    ("yosys_own_cell.json", ["--cells", "cells/nokit_latch.spice"], "cell SPICE file not found"),
    ("yosys_unknown_pin.json", [], "connects Z, which the kit cell does not have"),
    ("yosys_garbled.json", [], "not valid JSON"),
    ("yosys_no_such_case.json", [], "JSON netlist not found"),
    ("yosys_pin_order.json", ["--ports", "P Q Y Z VDD VSS"], "unknown port Z"),
    ("yosys_pin_order.json", ["--ports", "P Q VDD VSS"], "port Y of module pin_order is missing"),
    ("yosys_pin_order.json", ["--kit-spice", "/opt/pdk/nokit/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"],
     "kit SPICE file not found"),
])
def test_fails_clearly(tmp_path, case, options, message):
    result, text = run(case, tmp_path, *options)
    assert result.returncode != 0
    assert message in result.stderr
    assert "Traceback" not in result.stderr
    assert text is None


def test_wrong_shape_fails(tmp_path):
    result, text = run("yosys_wrong_shape.json", tmp_path)
    assert result.returncode != 0
    assert "not a Yosys netlist of the expected shape" in result.stderr
    assert "Traceback" not in result.stderr
    assert text is None


# ROUTED NETLISTS
# A placed and routed netlist comes as Verilog, with physical-only cells that are dropped by type.

PHYSICAL = ["--drop", "sky130_fd_sc_hd__tapvpwrvgnd_*", "--drop", "sky130_fd_sc_hd__decap_*"]


def test_routed_verilog(tmp_path):
    result, text = run("routed_netlist.v", tmp_path, *PHYSICAL,
                       "--cells", str(ROOT / "cells" / "inibit_inlatch.spice"))
    assert result.returncode == 0, result.stderr

    found = instances(text)
    assert set(found) == {"Xclkbuf_0_CLK", "Xn3__1", "Xn1", "Xlatch_a0"}
    assert found["Xlatch_a0"] == ["A0", "gate", "clknet_0_CLK", "Y", "VDD", "VSS", "inibit_inlatch"]
    # and2_1 pins are A B VGND VNB VPB VPWR X
    assert found["Xn1"] == ["A1", "net1", "VSS", "VSS", "VDD", "VDD", "gate", "sky130_fd_sc_hd__and2_1"]
    assert subckt_line(text) == [".subckt", "routed", "A0", "A1", "CLK", "Y", "VDD", "VSS"]
    assert "4 cells" in result.stdout


def test_tie_cell_keeps_its_open_output_apart(tmp_path):
    result, text = run("routed_netlist.v", tmp_path, *PHYSICAL,
                       "--cells", str(ROOT / "cells" / "inibit_inlatch.spice"))
    assert result.returncode == 0, result.stderr

    tie = instances(text)["Xn3__1"]
    assert kit_pins("sky130_fd_sc_hd__conb_1") == ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]
    assert tie[4] == "net1"
    assert tie[5] not in ("VDD", "VSS", "net1") and sum(line.count(tie[5]) for line in text.splitlines()) == 1


def test_physical_cells_need_dropping(tmp_path):
    # A tap cell has no pins in the netlist, so it would be written as a bare cell on the rails.
    result, text = run("routed_netlist.v", tmp_path, "--cells", str(ROOT / "cells" / "inibit_inlatch.spice"))
    assert result.returncode == 0, result.stderr
    assert "6 cells" in result.stdout
    assert "sky130_fd_sc_hd__tapvpwrvgnd_1" in text


def test_open_pin_of_other_cell_fails(tmp_path):
    netlist = tmp_path / "open.v"
    netlist.write_text("module open_pin (A, Y);\n input A;\n output Y;\n"
                       " sky130_fd_sc_hd__and2_1 _1_ (.A(A), .B(), .X(Y));\nendmodule\n")
    result, text = run(netlist, tmp_path)
    assert result.returncode != 0
    assert "pin B has 0 bits" in result.stderr
    assert text is None


def test_garbled_verilog_fails(tmp_path):
    result, text = run("routed_garbled.v", tmp_path)
    assert result.returncode != 0
    assert "yosys cannot read it" in result.stderr
    assert "Traceback" not in result.stderr
    assert text is None


def test_missing_verilog_fails(tmp_path):
    result, text = run("routed_no_such_case.v", tmp_path)
    assert result.returncode != 0
    assert "Verilog netlist not found" in result.stderr
    assert text is None
