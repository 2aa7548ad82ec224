import importlib.util
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parents[1] / "tools"
spec = importlib.util.spec_from_file_location("characterise", TOOLS / "characterise.py")
characterise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(characterise)

VDD = 1.28
STEP = characterise.SWEEP_STEP


def sweep_values(taken_until, rising=True, close=8.2e-9, middle=None):
    """Measures of a sweep whose latches take the new value up to index taken_until."""
    polarity = "r" if rising else "f"
    new, old = (VDD, 0.0) if rising else (0.0, VDD)
    values = {"g_close": close}
    for index in range(characterise.SWEEP_POINTS):
        values[f"q_sw{polarity}{index}"] = new if index <= taken_until else old
    if middle is not None:
        values[f"q_sw{polarity}{middle}"] = VDD / 2
    return values


def edge_time(index):
    return characterise.CLOSE_AT + characterise.SWEEP_START + STEP * index


# SETUP AND HOLD

def test_sweep_known_answer():
    setup, hold = characterise.sweep(sweep_values(6), "r", VDD)
    assert setup == pytest.approx(8.2 - edge_time(6) + STEP)
    assert hold == pytest.approx(edge_time(7) - 8.2 + STEP)


def test_sweep_falling_data():
    setup, hold = characterise.sweep(sweep_values(10, rising=False), "f", VDD)
    assert setup == pytest.approx(8.2 - edge_time(10) + STEP)
    assert hold == pytest.approx(edge_time(11) - 8.2 + STEP)


def test_sweep_follows_the_closing_edge():
    early, _ = characterise.sweep(sweep_values(6, close=8.2e-9), "r", VDD)
    late, _ = characterise.sweep(sweep_values(6, close=8.4e-9), "r", VDD)
    assert late - early == pytest.approx(0.2)


def test_sweep_skips_a_latch_left_between_levels():
    setup, hold = characterise.sweep(sweep_values(6, middle=7), "r", VDD)
    assert setup == pytest.approx(8.2 - edge_time(6) + STEP)
    assert hold == pytest.approx(edge_time(8) - 8.2 + STEP)


@pytest.mark.parametrize("taken_until", [characterise.SWEEP_POINTS - 1, -1])
def test_sweep_must_span_the_edge(taken_until):
    with pytest.raises(characterise.CharacteriseError, match="does not span"):
        characterise.sweep(sweep_values(taken_until), "r", VDD)


def test_sweep_missing_measure():
    values = sweep_values(6)
    del values["q_swr3"]
    with pytest.raises(characterise.CharacteriseError, match="q_swr3 is missing"):
        characterise.sweep(values, "r", VDD)


# DELAYS AND CAPACITANCE

def test_parse_reads_measures_only():
    log = "dq_rise_0_0             =  4.943e-10 targ=  2.5e-09 trig=  2.0e-09\nq_swr0  2.1e-09\nnoise = abc\n"
    assert characterise.parse(log) == {"dq_rise_0_0": pytest.approx(4.943e-10)}


@pytest.mark.parametrize("value", [-1e-10, 0.0, 2e-7])
def test_delay_out_of_range(value):
    with pytest.raises(characterise.CharacteriseError, match="outside 0 to 50 ns"):
        characterise.ns({"dq_rise_0_0": value}, "dq_rise_0_0")


def test_capacitance_from_charge():
    # 1.28 fC over a 1.28 V swing is 1 fF
    values = {"charge_inlatch_d": -1.28e-15}
    assert characterise.capacitance_pf(values, "inibit_inlatch", "D", VDD) == pytest.approx(0.001)
    with pytest.raises(characterise.CharacteriseError, match="not credible"):
        characterise.capacitance_pf({"charge_inlatch_d": 0.0}, "inibit_inlatch", "D", VDD)


def test_ramp_spans_the_slew():
    # a 20 to 80% slew of 0.3 ns is a 0.5 ns ramp, centred on its 50% time
    (start, low), (end, high) = characterise.edge(2.0, 0.3, 0, 1, True)
    assert (low, high) == (0, 1)
    assert end - start == pytest.approx(0.5)
    assert (start + end) / 2 == pytest.approx(2.0)
    (_, first), (_, last) = characterise.edge(2.0, 0.3, 0, 1, False)
    assert (first, last) == (1, 0)
