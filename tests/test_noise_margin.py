import numpy as np
import pytest

from tooling import figures, run_tool



# HELPERS

def write_sweep(path, forced, measured, header=None, shuffle_seed=None):
    rows = np.column_stack([forced, measured])
    if shuffle_seed is not None:
        rows = rows[np.random.default_rng(shuffle_seed).permutation(len(rows))]
    lines = [header] if header else []
    lines += [f" {x: .8e}  {y: .8e}" for x, y in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(*args):
    return run_tool("noise_margin.py", *args)


def step(threshold, high, top, seed=0, low=0.0):
    """An ideal inverter: the output is high below threshold and low above, on an uneven grid of inputs."""
    rng = np.random.default_rng(seed)
    low_side = np.sort(np.concatenate([[0.0, threshold], rng.uniform(0, threshold, 7)]))
    high_side = np.sort(np.concatenate([[threshold, top], rng.uniform(threshold, top, 7)]))
    forced = np.concatenate([low_side, high_side])
    measured = np.concatenate([np.full(low_side.size, high), np.full(high_side.size, low)])
    return forced, measured


def butterfly(tmp_path, transfer_q, transfer_qb, **options):
    q_file = write_sweep(tmp_path / "q.txt", *transfer_q, **options)
    qb_file = write_sweep(tmp_path / "qb.txt", *transfer_qb, **options)
    return figures(run("--q-sweep", q_file, "--qb-sweep", qb_file, "--lobes"))


# KNOWN SQUARES

def test_ideal_symmetric(tmp_path):
    # each lobe is a 0.5 V by 0.5 V box, so both squares are vdd/2 = 500 mV
    result = butterfly(tmp_path, step(0.5, 1.0, 1.0), step(0.5, 1.0, 1.0, seed=1))
    assert result == pytest.approx({"snm_mv": 500.0, "snm_mv_q1": 500.0, "snm_mv_q0": 500.0}, abs=1e-6)


@pytest.mark.parametrize("exchanged", [False, True])
def test_unequal_lobes(tmp_path, exchanged):
    # q0 box is Q 0..0.3 by QB 0.6..1 (side 0.3), q1 box is Q 0.3..1 by QB 0..0.6 (side 0.6)
    q_inverter, qb_inverter = step(0.3, 1.0, 1.0), step(0.6, 1.0, 1.0, seed=1)
    expected = {"snm_mv": 300.0, "snm_mv_q1": 600.0, "snm_mv_q0": 300.0}
    if exchanged:
        q_inverter, qb_inverter = qb_inverter, q_inverter
        expected = {"snm_mv": 300.0, "snm_mv_q1": 300.0, "snm_mv_q0": 600.0}
    assert butterfly(tmp_path, q_inverter, qb_inverter) == pytest.approx(expected, abs=1e-6)


def test_sagged_supply_unsorted(tmp_path):
    # QB side at 0.9 V: q0 box Q 0..0.45 by QB 0.55..0.9 (side 0.35), q1 box Q 0.45..1.1 by QB 0..0.55 (side 0.55)
    result = butterfly(tmp_path, step(0.45, 0.9, 1.1), step(0.55, 1.1, 1.1, seed=1), shuffle_seed=7)
    assert result == pytest.approx({"snm_mv": 350.0, "snm_mv_q1": 550.0, "snm_mv_q0": 350.0}, abs=1e-6)


def test_lobes_split_at_metastable_point(tmp_path):
    # curves cross at (0.4, 0.5), (0.9, 0.1) and (1, 0): q0 box Q 0.4..0.9 by QB 0.1..0.5 (side 0.4) lies wholly
    # at Q > QB, left of the metastable point; q1 box Q 0.9..1 by QB 0..0.1 (side 0.1)
    result = butterfly(tmp_path, step(0.9, 0.5, 1.0), step(0.1, 1.0, 1.0, seed=1, low=0.4))
    assert result == pytest.approx({"snm_mv": 100.0, "snm_mv_q1": 100.0, "snm_mv_q0": 400.0}, abs=1e-6)


# SMOOTH CURVES

@pytest.mark.parametrize("order", [0, 1])
def test_worst_of_two_butterflies(tmp_path, order):
    # first butterfly: lobes 300 (q0) and 600 (q1); second: 450 and 450, so q0 300 and q1 450
    first = (step(0.3, 1.0, 1.0), step(0.6, 1.0, 1.0, seed=1))
    second = (step(0.45, 0.9, 1.0, seed=2), step(0.45, 0.9, 1.0, seed=3))
    files = []
    for index, (transfer_q, transfer_qb) in enumerate([first, second][::1 - 2 * order]):
        files += ["--q-sweep", write_sweep(tmp_path / f"q{index}.txt", *transfer_q),
                  "--qb-sweep", write_sweep(tmp_path / f"qb{index}.txt", *transfer_qb)]
    result = figures(run(*files, "--lobes"))
    assert result == pytest.approx({"snm_mv": 300.0, "snm_mv_q1": 450.0, "snm_mv_q0": 300.0}, abs=1e-6)


def test_unpaired_butterfly_fails(tmp_path):
    transfer = step(0.5, 1.0, 1.0)
    result = run("--q-sweep", write_sweep(tmp_path / "q.txt", *transfer), "--qb-sweep", write_sweep(tmp_path / "qb.txt", *transfer),
                 "--q-sweep", tmp_path / "q.txt")
    assert result.returncode == 2 and "same number" in result.stderr


def tanh_inverter(high, threshold, gain):
    return lambda x: 0.5 * high * (1 - np.tanh(gain * (x - threshold)))


def largest_square(inner, outer_inverse):
    """Largest square with its lower-left corner on y = inner(x) and its upper-right corner left of x = outer_inverse(y)."""
    corner_x = np.linspace(0.0, 1.2, 20001)
    corner_y = inner(corner_x)
    low, high = np.zeros_like(corner_x), np.full_like(corner_x, 1.2)
    for _ in range(50):
        side = 0.5 * (low + high)
        fits = corner_x + side <= outer_inverse(corner_y + side)
        low, high = np.where(fits, side, low), np.where(fits, high, side)
    return 1000.0 * low.max()


def test_tanh_against_search(tmp_path):
    vdd = 1.1
    q_to_qb = tanh_inverter(1.1, 0.5, 15.0)
    qb_to_q = tanh_inverter(1.0, 0.65, 10.0)
    rng = np.random.default_rng(3)
    sweep = np.sort(np.concatenate([[0.0, vdd], rng.uniform(0, vdd, 600)]))
    result = butterfly(tmp_path, (sweep, q_to_qb(sweep)), (sweep, qb_to_q(sweep)), shuffle_seed=5)

    # q1 lies to the lower right of the Q sweep's curve, q0 to the upper left of the QB sweep's curve
    q1 = largest_square(q_to_qb, qb_to_q)
    q0 = largest_square(qb_to_q, q_to_qb)
    assert q1 > q0 + 50
    assert result["snm_mv_q1"] == pytest.approx(q1, abs=0.5)
    assert result["snm_mv_q0"] == pytest.approx(q0, abs=0.5)
    assert result["snm_mv"] == pytest.approx(q0, abs=0.5)


# MONOSTABLE

@pytest.mark.parametrize("exchanged", [False, True])
def test_monostable_negative_lobe(tmp_path, exchanged):
    # Q side tops out at 0.6 V below the QB side's 0.7 V threshold: the curves cross only at (1, 0), the
    # missing lobe is -0.1 V (the gap between them), the other a box Q 0.5..1 by QB 0..0.7 (side 0.5)
    q_inverter, qb_inverter = step(0.5, 0.6, 1.0), step(0.7, 1.0, 1.0, seed=1)
    expected = {"snm_mv": -100.0, "snm_mv_q1": 500.0, "snm_mv_q0": -100.0}
    if exchanged:
        q_inverter, qb_inverter = qb_inverter, q_inverter
        expected = {"snm_mv": -100.0, "snm_mv_q1": -100.0, "snm_mv_q0": 500.0}
    assert butterfly(tmp_path, q_inverter, qb_inverter) == pytest.approx(expected, abs=1e-6)


def test_monostable_smooth_is_negative(tmp_path):
    sweep = np.linspace(0, 1.1, 221)
    result = butterfly(tmp_path, (sweep, tanh_inverter(0.5, 0.5, 15.0)(sweep)),
                       (sweep, tanh_inverter(1.1, 0.7, 15.0)(sweep)))
    assert result["snm_mv_q0"] < -10
    assert result["snm_mv_q1"] > 300
    assert result["snm_mv"] == result["snm_mv_q0"]


# OPTIONS

def test_header_and_name(tmp_path):
    q_file = write_sweep(tmp_path / "q.txt", *step(0.5, 1.0, 1.0), header="v(q) v(qb)")
    qb_file = write_sweep(tmp_path / "qb.txt", *step(0.5, 1.0, 1.0), header="v(qb) v(q)")
    result = run("--q-sweep", q_file, "--qb-sweep", qb_file, "--name", "hnm_mv")
    assert figures(result) == pytest.approx({"hnm_mv": 500.0})


# BAD INPUT

def good_sweep(tmp_path):
    return write_sweep(tmp_path / "good.txt", *step(0.5, 1.0, 1.0))


@pytest.mark.parametrize("option, content, message", [
    ("--q-sweep", None, "no such file"),
    ("--qb-sweep", "", "empty"),
    ("--q-sweep", "v(q) v(qb)\n0 1.0\n0.5 oops\n", "not a row of numbers"),
    ("--qb-sweep", "0 1.0 0\n1.0 0 0\n", "exactly two"),
    ("--q-sweep", "0 1.0\n0.3 0.5\n0.35 0.9\n1.0 0\n", "not a function of the rotated coordinate"),
    ("--qb-sweep", "0 1.0\n0.3 0.5\n0.35 0.9\n1.0 0\n", "not a function of the rotated coordinate"),
])
def test_bad_sweep(tmp_path, option, content, message):
    bad = tmp_path / "bad.txt"
    if content is not None:
        bad.write_text(content)
    files = {"--q-sweep": good_sweep(tmp_path), "--qb-sweep": good_sweep(tmp_path), option: bad}
    result = run(*[word for pair in files.items() for word in pair], "--lobes")
    assert result.returncode == 2
    assert message in result.stderr and "bad.txt" in result.stderr
    assert result.stdout == ""


# CELLS UPSET BEFORE THE BUTTERFLY

# 500 mV butterfly less 1100 mV of supply where a cell was upset
@pytest.mark.parametrize("counts, expected", [("0 0\n", 500.0), ("1 0\n", -600.0), ("0 2\n", -600.0)])
def test_disturbed_cells_lower_by_vdd(tmp_path, counts, expected):
    q_file = write_sweep(tmp_path / "q.txt", *step(0.5, 1.0, 1.0))
    qb_file = write_sweep(tmp_path / "qb.txt", *step(0.5, 1.0, 1.0, seed=1))
    counts_file = tmp_path / "disturbed.txt"
    counts_file.write_text(counts)
    result = figures(run("--q-sweep", q_file, "--qb-sweep", qb_file, "--disturbed", counts_file, "--vdd", 1.1))
    assert result == pytest.approx({"snm_mv": expected})


@pytest.mark.parametrize("counts", [None, "", "one\n", "-1\n", "0.5\n"])
def test_bad_disturbed_file(tmp_path, counts):
    q_file = write_sweep(tmp_path / "q.txt", *step(0.5, 1.0, 1.0))
    qb_file = write_sweep(tmp_path / "qb.txt", *step(0.5, 1.0, 1.0, seed=1))
    counts_file = tmp_path / "disturbed.txt"
    if counts is not None:
        counts_file.write_text(counts)
    result = run("--q-sweep", q_file, "--qb-sweep", qb_file, "--disturbed", counts_file, "--vdd", 1.1)
    assert result.returncode == 2 and "disturbed.txt" in result.stderr and not result.stdout
