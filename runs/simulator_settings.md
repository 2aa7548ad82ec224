# Simulator settings of the whole-macro decks

The pattern decks (critical, checkerboard, setup_hold) moved from gear with a 1 ns step limit to the
trapezoidal method with a 2 ns limit, and read_access from gear to trapezoidal at its 0.25 ns limit.
Both settings were run side by side on the netlists of commit 442e841 (schematic, before the core was
drawn) and compared with tools/compare_runs.py, which samples every cell's Q and the four Q outputs of
both runs on one grid and counts the samples that lie on the other side of VDD/2.

## Speed, checkerboard segment 1 cut to 420 ns, tt

Made by `signoff sim` on scratch copies of benches/checkerboard.sp with `.tran 5n 420n 0 TMAX uic`, the
method changed, and `rusage all` after `run`, two or three runs side by side. Analysis time excludes the
24 s of netlist set-up that every run has.

| method | TMAX | other options | analysis time | accepted points | Newton iterations | states against gear, 1 ns (5 ns grid) |
|---|---|---|---|---|---|---|
| gear | 1 ns | | 87.6 s | 1019 | 5092 | reference |
| trap | 1 ns | | 72.9 s | 865 | 4254 | 0 side changes, largest 7.6 mV |
| trap | 2 ns | | 66.9 s | 746 | 3897 | 0 side changes, largest 9.3 mV |
| trap | 4 ns | | 70.1 s | 703 | 3747 | 0 side changes, largest 7.7 mV |
| trap | 2 ns | reltol=2e-3 | 62.7 s | 644 | 3407 | 0 side changes, largest 62 mV (at t = 0) |
| trap | 2 ns | vntol=1e-4 abstol=1e-10 | 66.4 s | 744 | 3709 | 0 side changes, largest 9.2 mV |
| trap | 2 ns | trtol=15 | 59.8 s | 632 | 3386 | 0 side changes, largest 69 mV (at t = 0) |

We kept trap with 2 ns and no looser tolerance: the tolerance changes saved under 10% more and moved the
start state.

## Validation at ss, 1.1 V, 0 C

`signoff sim` with a scratch configuration holding the landed decks as `critical_today` and
`read_access_today` beside the changed ones:

    signoff sim SCRATCH critical_today critical --corner ss --at segment=1 -j 2
    signoff sim SCRATCH read_access_today read_access --corner ss -j 2
    python3 tools/compare_runs.py TODAY/states.txt NEW/states.txt --vdd 1.1 [--start 135e-9 --step 40e-9]

| bench | figure | gear (landed) | trap | change |
|---|---|---|---|---|
| critical, segment 1 | read_errors, flips, write_errors | 0, 0, 0 | 0, 0, 0 | |
| critical, segment 1 | states on the 5 ns grid (325 samples of 260 vectors) | | 0 side changes | largest 240 mV, mid-write at 105 ns |
| critical, segment 1 | states at each cycle's check time (38 samples) | | 0 side changes | largest 0.48 mV |
| critical, segment 1 | wall time of the run | 530 s | 395 s | -25% |
| read_access | tacc_ns (read of 1, the worse) | 8.539 ns | 8.549 ns | +0.12% |
| read_access | read of 0 | 7.687 ns | 7.600 ns | -1.1% |
| read_access | states on the 5 ns grid | | 0 side changes | largest 22 mV |

Both access times agree within 2%, and no sampled state changed side.

## Butterfly sweeps of hold_colhalf

`rusage` after each analysis of one hold_colhalf run at fs showed the two write transients at 1.6 s each
and each of the four butterfly sweeps at 4.4 s, because every sweep point solves the whole column. The
sweeps now take 20 mV steps instead of 10 mV. Six fixed-seed mismatch samples at fs with both steps
(`signoff sim SCRATCH hold_base hold_fast --corner fs --samples 6 -j 2`):

| sample | 10 mV steps | 20 mV steps |
|---|---|---|
| 1 | 282.06 mV | 281.76 mV |
| 2 | 284.44 mV | 283.65 mV |
| 3 | 284.99 mV | 283.56 mV |
| 4 | 296.40 mV | 296.26 mV |
| 5 | 345.73 mV | 343.25 mV |
| 6 | 259.74 mV | 259.51 mV |

The coarser sweep reads 0.1 to 2.5 mV lower on every sample, and the sag and upset counts are unchanged.

Device bypass (`option bypass=1`, set in the control block after the writes, so only the sweeps use it)
gave the same margins (347.23 mV at fs, both ways, `signoff sim SCRATCH hold_t2 hold_fast --corner fs
--samples 0`, each run twice on the extracted pair of commit ab3690d) and about 10% less CPU time:
17.2 and 18.0 s against 18.4 and 20.9 s user time for the whole `signoff sim`, measured beside a CI
run, so the figures are rough. With the drawn pair the sweeps still take some 40 Newton steps a point
and most of a sample's time; powering the column down for the sweeps made that worse.
