import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
sys.path.insert(0, str(TOOLS))
spec = importlib.util.spec_from_file_location("model_bench", TOOLS / "model_bench.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)
BenchError = model_bench.BenchError

VDD = 1.1

# NGSPICE MEASURES
# lines as ngspice -b prints them
LOG = """\
No. of Data Rows : 614
  Measurements for Transient Analysis

t_tsb1              =  1.107778e-09 targ=  5.328366e-09 trig=  4.220588e-09
t_tsb0              =  6.661890e-10 targ=  4.172183e-09 trig=  3.505994e-09

Total analysis time (seconds) = 7.1
"""
FAILED = """\
Error: measure  t_tsb0  trig(TARG) : out of interval
 .meas tran t_tsb0 trig v(rbl15b) val=0.55 fall=1 targ v(dlb) val=0.55 fall=1 failed!
t_tsb1              =  1.107778e-09 targ=  5.328366e-09 trig=  4.220588e-09
"""


def test_measures_read():
    assert model_bench.parse_measures(LOG, ["t_tsb1", "t_tsb0"]) == {"t_tsb1": 1.107778e-09, "t_tsb0": 6.661890e-10}


def test_failed_measure_fails():
    with pytest.raises(BenchError, match="t_tsb0 failed"):
        model_bench.parse_measures(FAILED, ["t_tsb1", "t_tsb0"])


@pytest.mark.parametrize("text", [
    LOG.replace("t_tsb0  ", "t_tsbx  "),
    LOG.replace("6.661890e-10", "nan"),
    LOG.replace("6.661890e-10", "6.66.1e-10"),
    LOG.replace("t_tsb0              =  6.661890e-10", "t_tsb0              ="),
    LOG + LOG,
    "",
])
def test_missing_or_garbled_measure_fails(text):
    with pytest.raises(BenchError):
        model_bench.parse_measures(text, ["t_tsb1", "t_tsb0"])


# ICARUS OUTPUT

VVP = "read1_ns = 8.7412\nread0_ns = 8.6120\nbenches/model/model_read_tb.sv:96: $finish called at 255000 (1ps)\n"


def test_model_reads():
    assert model_bench.parse_model_reads(VVP) == {"read1_ns": 8.7412, "read0_ns": 8.612}


@pytest.mark.parametrize("text", [
    VVP.replace("read0_ns = 8.6120\n", ""),
    VVP.replace("8.6120", "x"),
    VVP.replace("8.6120", ""),
    VVP.replace("8.6120", "inf"),
    VVP + "read0_ns = 1.0000\n",
    "ERROR: rtl/inibit_model.sv:80: A changed inside the setup window\n" + VVP,
    "FATAL: benches/model/model_read_tb.sv:64: Q did not change\n" + VVP,
    "",
])
def test_missing_or_garbled_model_read_fails(text):
    with pytest.raises(BenchError):
        model_bench.parse_model_reads(text)


# ERROR FIGURE

@pytest.mark.parametrize("model, transistor, expected", [
    ({"read1_ns": 5.0, "read0_ns": 4.0}, {"read1_ns": 4.0, "read0_ns": 4.0}, 25.0),
    ({"read1_ns": 4.0, "read0_ns": 5.0}, {"read1_ns": 4.0, "read0_ns": 4.0}, 25.0),
    ({"read1_ns": 4.0, "read0_ns": 3.0}, {"read1_ns": 4.0, "read0_ns": 4.0}, 25.0),
    ({"read1_ns": 8.0, "read0_ns": 4.0}, {"read1_ns": 4.0, "read0_ns": 4.0}, 100.0),
    ({"read1_ns": 4.4, "read0_ns": 6.0}, {"read1_ns": 4.0, "read0_ns": 5.0}, 20.0),
])
def test_error_is_the_worse_read(model, transistor, expected):
    assert model_bench.error_pct(model, transistor) == pytest.approx(expected)


def test_error_needs_both_reads_and_a_positive_reference():
    with pytest.raises(BenchError):
        model_bench.error_pct({"read1_ns": 4.0}, {"read1_ns": 4.0, "read0_ns": 4.0})
    with pytest.raises(BenchError):
        model_bench.error_pct({"read1_ns": 4.0, "read0_ns": 4.0}, {"read1_ns": 0.0, "read0_ns": 4.0})


# STAGE PARAMETERS

MEASURES = {"t_window": 0.5e-9, "t_row": 0.4e-9, "t_cell1": 2.2e-9, "t_cell0": 1.5e-9,
            "t_tsb1": 1.1e-9, "t_tsb0": 0.7e-9, "t_out1": 0.5e-9, "t_out0": 0.4e-9}


def test_stage_delays_in_ns():
    delays = model_bench.stage_delays(MEASURES)
    assert delays["T_WINDOW"] == pytest.approx(0.5)
    assert delays["T_CELL1"] == pytest.approx(2.2)
    assert delays["T_CELL0"] == pytest.approx(1.5)
    assert delays["T_TSB1"] == pytest.approx(1.1)
    assert delays["T_OUT0"] == pytest.approx(0.4)
    assert sorted(delays) == sorted(["T_WINDOW", "T_RDEN", "T_ROW", "T_CELL0", "T_CELL1",
                                     "T_TSB0", "T_TSB1", "T_OUT0", "T_OUT1"])


@pytest.mark.parametrize("value", [0.0, -1e-10])
def test_stage_delay_must_be_positive(value):
    with pytest.raises(BenchError):
        model_bench.stage_delays({**MEASURES, "t_tsb0": value})


def test_missing_stage_fails():
    measures = dict(MEASURES)
    del measures["t_out1"]
    with pytest.raises(KeyError):
        model_bench.stage_delays(measures)


# TRANSISTOR PATH

def ramp(time, start, rising):
    """A 0.2 ns ramp from start, crossing vdd/2 0.1 ns after it."""
    level = np.clip((time - start) / 0.2, 0.0, 1.0) * VDD
    return level if rising else VDD - level


def path_waves(value, times=(10.0, 10.6, 11.1, 13.0, 14.0, 14.5)):
    time = np.union1d(np.arange(0.0, 40.0, 0.01), [t + d for t in times for d in (0.0, 0.2)])
    clk, rden, rwlb, rbl, dl, q = times
    waves = np.column_stack([
        ramp(time, clk, True), ramp(time, rden, True), ramp(time, rwlb, False),
        ramp(time, rbl, value == 1), ramp(time, dl, value == 1), ramp(time, q, value == 1)])
    return time, waves


@pytest.mark.parametrize("value", [0, 1])
def test_path_delays_known(value):
    time, waves = path_waves(value)
    delays = model_bench.path_delays(time, waves, VDD, 10.0, value)
    expected = {"T_WINDOW": 0.6, "T_ROW": 0.5, f"T_CELL{value}": 1.9, f"T_TSB{value}": 1.0, f"T_OUT{value}": 0.5}
    assert delays == pytest.approx(expected)


def test_path_with_a_wrong_edge_fails():
    time, waves = path_waves(1)
    waves[:, 3] = VDD - waves[:, 3]  # RBL falls in a read of 1
    with pytest.raises(BenchError, match="rbl15"):
        model_bench.path_delays(time, waves, VDD, 10.0, 1)


def test_path_without_a_crossing_fails():
    time, waves = path_waves(0)
    waves[:, 5] = VDD  # Q stays high
    with pytest.raises(BenchError, match="q3"):
        model_bench.path_delays(time, waves, VDD, 10.0, 0)


def test_path_without_the_clock_rise_fails():
    time, waves = path_waves(0)
    with pytest.raises(BenchError, match="CLK"):
        model_bench.path_delays(time, waves, VDD, 30.0, 0)


# STATE CHECK

@pytest.mark.parametrize("text, expected", [("read_errors = 0\nflips = 0\nerrors = 0\n", 0),
                                            ("note: q3 wrong\nerrors = 3\n", 3)])
def test_count_errors(text, expected):
    assert model_bench.count_errors(text) == expected


@pytest.mark.parametrize("text", ["", "errors = x\n", "errors = -1\n", "errors = 0\nerrors = 0\n", "errors = 1.5\n"])
def test_garbled_state_check_fails(text):
    with pytest.raises(BenchError):
        model_bench.count_errors(text)


def test_without_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 2
