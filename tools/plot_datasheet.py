"""Draw the datasheet's plots from the run folders that make plots leaves under build/signoff."""
import argparse
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from wrdata import WrdataError, read_table  # noqa: E402

SIZE = (6.4, 3.9)
DPI = 110


def load(path, columns):
    try:
        _, data = read_table(path, min_columns=columns)
    except WrdataError as error:
        sys.exit(f"plot_datasheet: {error}")
    return data


# BUTTERFLIES
def butterflies(folder, output, label):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for side, axis in zip((1, 2), axes):
        forward = load(folder / f"butterfly_q{side}", 2)
        backward = load(folder / f"butterfly_qb{side}", 2)
        axis.plot(forward[:, 0], forward[:, 1], label="QB against Q")
        axis.plot(backward[:, 1], backward[:, 0], label="Q against QB")
        rail = "VDDM1 (Q side)" if side == 1 else "VDDM2 (QB side)"
        axis.set_title(f"sagged {rail}", fontsize=9)
        axis.set_xlabel("Q (V)")
        axis.set_aspect("equal")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("QB (V)")
    axes[0].legend(fontsize=7, loc="upper right")
    figure.suptitle(f"Column-half-selected cell, CWL on, WWL off, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


# WRITE TRIP
def write_trip(assisted, held, output, label, vdd):
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    for value, axis in zip((0, 1), axes):
        curves = ((assisted, "trials", "with the assist", "o"), (assisted, "quiet", "with the assist, quiet column", "^"),
                  (held, "trials", "switches held on", "s"))
        for folder, prefix, name, marker in curves:
            trials = load(folder / f"{prefix}{value}.txt", 3)
            order = np.argsort(trials[:, 0])
            written = trials[order, 1] if value == 1 else trials[order, 2]
            axis.plot(1000 * trials[order, 0], written, marker=marker, markersize=4, label=name)
        axis.axhline(vdd / 2, color="grey", linewidth=0.8, linestyle="--")
        axis.set_title(f"write of {value}", fontsize=9)
        axis.set_xlabel("low write bitline level (mV)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("QB (write of 0), Q (write of 1)\nat the end of the window (V)")
    axes[0].legend(fontsize=7)
    figure.suptitle(f"Write trip of the selected cell, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


# READ WAVEFORM
def read_wave(folder, output, label, start, stop):
    data = load(folder / "tacc.txt", 6)
    keep = (data[:, 0] >= start) & (data[:, 0] <= stop)
    time = 1e9 * data[keep, 0]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(time, data[keep, 1], color="black", label="CLK")
    for bit in range(4):
        axis.plot(time, data[keep, 2 + bit], label=f"Q{bit}")
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("V")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, ncol=5, loc="lower center", bbox_to_anchor=(0.5, 1.0))
    figure.suptitle(f"Reads of 1111 and 0000 at the far word, {label}", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--hold", type=pathlib.Path, required=True, help="hold_colhalf run folder")
    parser.add_argument("--hold-label", required=True)
    parser.add_argument("--assist", type=pathlib.Path, required=True, help="write_margin run folder, assist on")
    parser.add_argument("--held", type=pathlib.Path, required=True, help="write_margin run folder, switches held on")
    parser.add_argument("--write-label", required=True)
    parser.add_argument("--vdd", type=float, required=True, help="supply of the write runs")
    parser.add_argument("--read", type=pathlib.Path, required=True, help="read_access run folder")
    parser.add_argument("--read-label", required=True)
    parser.add_argument("--out", type=pathlib.Path, default=pathlib.Path("doc"))
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    butterflies(args.hold, args.out / "butterfly.png", args.hold_label)
    write_trip(args.assist, args.held, args.out / "write_trip.png", args.write_label, args.vdd)
    read_wave(args.read, args.out / "read.png", args.read_label, 160e-9, 310e-9)
    return 0


if __name__ == "__main__":
    sys.exit(main())
