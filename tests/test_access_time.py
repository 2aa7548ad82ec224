import numpy as np
import pytest

from tooling import figures, run_tool

VDD = 1.1
CLOCK_RISES = (40.0, 80.0, 120.0)


# HELPERS

def run(*args):
    return run_tool("access_time.py", *args)


def clock(rises=CLOCK_RISES, period=40.0):
    """CLK rises in 0.1 ns from each time given, so it crosses vdd/2 0.05 ns later."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise, 0.0), (rise + 0.1, VDD), (rise + period / 2, VDD), (rise + period / 2 + 0.1, 0.0)]
    return points


def bit(initial, changes=()):
    """A Q bit that ramps in 0.2 ns from each (start, value), so it crosses vdd/2 0.1 ns after the start."""
    points, level = [(0.0, initial * VDD)], initial
    for start, value in sorted(changes):
        points += [(start, level * VDD), (start + 0.2, value * VDD)]
        level = value
    return points


def write_wave(path, signals, stop=130.0, header=True):
    """signals are breakpoint lists for clk, q0, q1, q2, q3, sampled every 0.1 ns and at every breakpoint."""
    knots = [time for points in signals for time, _ in points if time <= stop]
    time = np.union1d(np.arange(0.0, stop, 0.1), knots + [stop])
    columns = [time * 1e-9] + [np.interp(time, *zip(*points)) for points in signals]
    lines = ["time v(clk) v(q0) v(q1) v(q2) v(q3)"] if header else []
    lines += [" " + "  ".join(f"{value: .10e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def two_reads(tmp_path, **options):
    """Q reads 1010 after the rise at 40 ns and 0101 after the rise at 80 ns, from 0000."""
    q0 = bit(0, [(82.5, 1)])
    q1 = bit(0, [(43.0, 1), (81.5, 0)])
    q2 = bit(0, [(82.5, 1)])
    q3 = bit(0, [(42.0, 1), (81.5, 0)])
    return write_wave(tmp_path / "wave.txt", [clock(), q0, q1, q2, q3], **options)


# KNOWN ACCESS TIMES

@pytest.mark.parametrize("header, reads, each", [
    (True, ["40:1010", "80:0101"], [3.05, 2.55]),
    (False, ["80:0101", "40:1010"], [2.55, 3.05]),
])
def test_known_reads(tmp_path, header, reads, each):
    # read at 40: q1 crosses at 43.1 after CLK at 40.05, 3.05 ns; read at 80: q2, q0 cross at 82.6, 2.55 ns
    wave = two_reads(tmp_path, header=header)
    result = run("--wave", wave, "--vdd", VDD, "--read", reads[0], "--read", reads[1], "--each")
    expected = {"tacc_ns": 3.05, "tacc_ns_1": each[0], "tacc_ns_2": each[1]}
    assert figures(result) == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("fall, rise", [(4.0, 2.0), (2.0, 4.0)])
def test_slower_direction_sets_access_time(tmp_path, fall, rise):
    # 1100 to 0011 at 40: the later ramp starts at 40 + 4, crosses 0.1 ns on, and CLK crossed at 40.05: 4.05 ns
    falling, rising = bit(1, [(40.0 + fall, 0)]), bit(0, [(40.0 + rise, 1)])
    wave = write_wave(tmp_path / "wave.txt", [clock(), rising, rising, falling, falling])
    result = run("--wave", wave, "--vdd", VDD, "--read", "40:0011", "--name", "tacc_ss_ns")
    assert figures(result) == pytest.approx({"tacc_ss_ns": 4.05}, abs=1e-6)


def test_glitch_counts_last_crossing(tmp_path):
    # q0 should stay 0 but pulses high from 41 to 46 ns, and its last crossing at 46.1 ns sets 6.05 ns
    q0 = bit(0, [(41.0, 1), (46.0, 0)])
    q1 = bit(0, [(42.0, 1)])
    wave = write_wave(tmp_path / "wave.txt", [clock(), q0, q1, bit(0), bit(0)])
    result = run("--wave", wave, "--vdd", VDD, "--read", "40:0010")
    assert figures(result) == pytest.approx({"tacc_ns": 6.05}, abs=1e-6)


# CIRCUIT FAILURES

@pytest.mark.parametrize("reads, message", [
    (["40:1111"], "wrong read at 40 ns"),
    (["40:1010", "80:0100"], "wrong read at 80 ns"),
    (["40:1010", "120:0101"], "no Q edge"),
])
def test_circuit_failure(tmp_path, reads, message):
    wave = two_reads(tmp_path, stop=170.0)
    arguments = [argument for read in reads for argument in ("--read", read)]
    result = run("--wave", wave, "--vdd", VDD, "--each", *arguments)
    assert result.returncode == 1
    assert message in result.stderr and "wave.txt" in result.stderr
    assert result.stdout == ""


# BAD INPUT

@pytest.mark.parametrize("arguments, message", [
    (["--read", "60:1010"], "no CLK rise"),
    (["--read", "40:1010", "--period", "80"], "CLK rises again"),
    (["--read", "120:0101"], "the wave ends at 130 ns"),
])
def test_wave_misses_the_read(tmp_path, arguments, message):
    result = run("--wave", two_reads(tmp_path), "--vdd", VDD, *arguments)
    assert result.returncode == 2
    assert message in result.stderr and "wave.txt" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    ("", "empty"),
    ("time v(clk) v(q0) v(q1) v(q2) v(q3)\n0 0 0 0 0 0\n1e-9 0 0 0 nan 0\n", "not finite"),
    ("0 0 0 0 0 0\n1e-9 0 0 0 0\n", "columns where the first row has"),
    ("0 0 0 0 0 0 0 0 0 0 0 0\n1e-9 0 1e-9 0 1e-9 0 1e-9 0 1e-9 0 1e-9 0\n", "wr_singlescale"),
    ("0 0 0 0 0 0\n2e-9 0 0 0 0 0\n1e-9 0 0 0 0 0\n", "time goes backwards"),
])
def test_bad_file(tmp_path, content, message):
    bad = tmp_path / "bad.txt"
    if content is not None:
        bad.write_text(content)
    result = run("--wave", bad, "--vdd", VDD, "--read", "40:1010")
    assert result.returncode == 2
    assert message in result.stderr and "bad.txt" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("read", ["40", "40:10a0", "nan:1010"])
def test_bad_read_argument(tmp_path, read):
    result = run("--wave", two_reads(tmp_path), "--vdd", VDD, "--read", read)
    assert result.returncode == 2
    assert "T:BITS" in result.stderr
    assert result.stdout == ""
