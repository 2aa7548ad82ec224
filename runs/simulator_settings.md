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

## Butterflies of hold_colhalf

`rusage` after each analysis of one hold_colhalf run showed the two write transients at 1.6 to 2 s each
and most of the run in the four butterfly DC sweeps, because every sweep point solves the whole column:
about 40 Newton steps a point on the first cut's sizes and about 170 on the final ones, which took a
sample to 28 to 35 s of CPU time in CI beside other runs. Two steps were tried and then replaced:

- 20 mV sweep steps instead of 10 mV halved the sweeps and read 0.1 to 2.5 mV lower on six first-cut
  samples at fs (`signoff sim SCRATCH hold_base hold_fast --corner fs --samples 6 -j 2`).
- Device bypass for the sweeps (`option bypass=1`) gave the same margins and about 10% less time.

The butterflies are now slow transient ramps of the forcing source, 0 to VDD in 10 ms with a 50 us step
limit, written with the forced voltage as the scale. A faster ramp reads high, because the free node is
driven by subthreshold currents near the trip point. Nominal runs at sf on the final sizes
(`signoff sim SCRATCH BENCH --corner sf --samples 0`):

| method | hnm_mv at sf | hnm_mv at fs |
|---|---|---|
| DC sweep, 10 mV steps | 234.17 mV | 290.82 mV |
| DC sweep, 20 mV steps | 231.27 mV | 287.16 mV |
| ramp over 100 us | 244.39 mV | 289.19 mV |
| ramp over 1 ms | 236.75 mV | |
| ramp over 10 ms (kept) | 235.15 mV | 290.99 mV |

Six fixed-seed mismatch samples at each skew corner on the final sizes, DC sweeps in 10 mV steps
against the 10 ms ramp (`signoff sim SCRATCH hold_t2 hold_fast --corner C --samples 6 -j 4`), hnm_mv in mV:

| corner | method | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| sf | DC, 10 mV | 231.43 | 236.41 | 233.32 | 241.80 | 215.33 | 269.35 |
| sf | ramp, 10 ms | 231.66 | 237.20 | 234.45 | 242.83 | 216.27 | 269.20 |
| fs | DC, 10 mV | 252.31 | 250.24 | 256.98 | 254.30 | 309.39 | 239.29 |
| fs | ramp, 10 ms | 252.59 | 250.84 | 256.83 | 254.36 | 310.35 | 239.50 |

The ramp reads -0.15 to +1.13 mV from the DC sweep in 10 mV steps, and a nominal run took 12.5 to
13.2 s of CPU time for the whole `signoff sim` against 28 to 38 s with DC sweeps, measured beside other
runs.

## Device bypass and the truncation error factor, on the drawn core

The extracted pair made a cycle slower (93 s of analysis for the 420 ns cut of checkerboard segment 1
at tt, run alone), and a CI run on commit 92e5de3 took 212 CPU-minutes. Device bypass
(`bypass=1`, which skips a device's evaluation while its terminal voltages stay within the
tolerances) and a truncation error factor of 15 (`trtol=15`, against 7) were run side by side on the
netlists of commit 92e5de3, three runs at a time beside other work, and compared with
tools/compare_runs.py against the landed settings (trap, 2 ns step limit, KLU).

| deck | settings | analysis or run time | states, 5 ns grid | states at each check | figure |
|---|---|---|---|---|---|
| checkerboard 420 ns cut, tt | landed (alone) | 93.4 s analysis | reference | reference | |
| checkerboard 420 ns cut, tt | bypass | 74.8 s | 0 side changes, largest 0.88 mV | largest 0.14 mV | |
| checkerboard 420 ns cut, tt | trtol=15 | 73.5 s | 0 side changes, largest 57 mV at t = 0 | largest 1.33 mV | |
| checkerboard 420 ns cut, tt | bypass, trtol=15 | 58.5 s | 0 side changes, largest 57 mV at t = 0 | largest 1.24 mV | |
| critical segment 1, ss | landed | 389 s run | reference | reference | 0 errors |
| critical segment 1, ss | bypass | 324 s | 0 side changes, largest 55 mV (Q0 edge) | largest 0.06 mV | 0 errors |
| critical segment 1, ss | bypass, trtol=15 | 251 s | 24 side changes, all on Q edges, largest 282 mV | 0 side changes, largest 1.87 mV | 0 errors |
| read_access, ss | landed | 126 s run | | | 8.8405 ns |
| read_access, ss | bypass | 114 s | 0.1 ns grid: largest 2.3 mV | | 8.8401 ns |
| read_access, ss | bypass, trtol=15 | 111 s | 0.1 ns grid: largest 35 mV | | 8.8337 ns |

Made by `signoff sim SCRATCH cb_byp cb_bypt cb_trt --corner tt -j 3`,
`signoff sim SCRATCH crit_base crit_byp crit_bypt --corner ss --at segment=1 -j 3` and
`signoff sim SCRATCH ra_base ra_byp ra_bypt --corner ss -j 3` on scratch copies of the decks with only
the .option line changed, then `compare_runs.py REFERENCE CANDIDATE --vdd V [--start 135e-9 --step 40e-9]`.

Bypass changed no figure and no state, so every whole-macro deck with the trapezoidal method takes it.
The looser truncation error factor moves the edges of Q by up to a few hundred ps at a 2 ns step
limit, and left every state at every cycle's check, where the pattern decks judge, within 1.9 mV. The
critical and checkerboard decks, which judge states only, take it as well. The decks that time an
edge (read_access, setup_hold) keep the default factor, and the gear decks (power, standby) were not
changed.

## The dense pair's cost, and a relative tolerance for the pattern decks

CI on commit b1eda84, on the dense pair, took 210.7 CPU-minutes against 189.1 on the old pair. One
segment of critical (segment 1 at tt, 1620 ns) was timed on the netlists of both pairs with `rusage all`
after `run`, on scratch copies of the run folders that `signoff sim` wrote, three or four runs side by
side beside other work. CPU time is user and system time of the ngspice process.

| netlist | settings | CPU | analysis | accepted points | Newton iterations | equations | load time |
|---|---|---|---|---|---|---|---|
| old pair (commit 7d18450) | landed | 290.7 s | 275.2 s | 2720 | 14055 | 22978 | 195.0 s |
| dense pair (commit b1eda84) | landed | 327.8 s | 309.5 s | 2739 | 14074 | 25538 | 220.1 s |
| dense pair, second run | landed | 322.1 s | 304.3 s | 2739 | 14074 | 25538 | 216.3 s |
| dense pair, parallel fingers merged | landed | 309.9 s | 293.7 s | 2740 | 14089 | 22978 | 207.6 s |
| dense pair | vntol=1e-4 | 292.7 s | 274.9 s | 2735 | 13373 | 25538 | 191.2 s |
| dense pair | reltol=2e-3 | 266.0 s | 248.4 s | 2340 | 11733 | 25538 | 176.1 s |
| dense pair | reltol=2e-3 vntol=1e-4 | 279.0 s | 271.6 s | 2340 | 11412 | 25538 | 191.8 s |

The two pairs take the same steps and iterations, so the dense pair's cost is in each iteration: its
extraction holds 26 devices against 22 (the read pMOS and the row write access devices are drawn in two
fingers each), 512 more kit MOSFETs in the array and 2560 more equations, and the matrix load grew by
11 to 13%. Merging each device's fingers into one of their total width (as LVS compares them, a
scratch netlist) took back about 5% of the time and left every state within 0.009 mV, but it is not the
same circuit: on the merged netlist read access at ss rose from 7.3307 to 7.4530 ns (+1.7%) and the
write margin over the loaded background at fs, 0 C from 244.9 to 260.0 mV (worse value), because one
1 um device is not two 0.5 um fingers to the kit's binned models. The benches keep Magic's netlist as
drawn. The rest of the gap between the merged netlist and the old pair, 6.6%, was not isolated.

A relative tolerance of 2e-3 (against 1e-3) cut the accepted points by 15% and the iterations by 17%.
At ss the gain is smaller (segment 1 of critical, four runs side by side):

| settings | CPU | accepted points | Newton iterations | states on the 5 ns grid | states at each check |
|---|---|---|---|---|---|
| landed | 274.5 s | 2287 | 13177 | reference | reference |
| reltol=2e-3 | 252.4 s | 2133 | 12107 | 0 side changes, largest 202 mV (Q1 edge, 265 ns) | largest 1.92 mV |
| reltol=2e-3 vntol=1e-4 | 257.0 s | 2139 | 11973 | | |
| reltol=2e-3 trtol=30 | 240.7 s | 2011 | 11172 | 12 side changes, all on Q edges, largest 558 mV | largest 2.12 mV |

Validation of reltol=2e-3 against the landed settings (trap, 2 ns step limit, KLU, bypass, trtol=15),
with `signoff sim SCRATCH crit_base critical --corner ss --at segment=1 -j 2` and
`signoff sim SCRATCH cb_base checkerboard --corner ss --at vdd=1.0 --at temp=0 --at segment=2 -j 2`
on scratch copies of the landed decks, then tools/compare_runs.py:

| deck | figure | landed | reltol=2e-3 |
|---|---|---|---|
| critical segment 1, ss, 1.1 V, 0 C | read_errors, flips, write_errors | 0, 0, 0 | 0, 0, 0 |
| critical segment 1, ss | states on the 5 ns grid (325 samples of 260 vectors) | reference | 0 side changes, largest 202 mV on a Q edge |
| critical segment 1, ss | states at each cycle's check (38 samples) | reference | 0 side changes, largest 1.92 mV |
| checkerboard segment 2 (reads), ss, 1.0 V, 0 C | read_errors, flips, write_errors | 0, 0, 0 | 0, 0, 0 |
| checkerboard segment 2, ss, 1.0 V | states on the 5 ns grid (533 samples) | reference | 0 side changes, largest 99 mV on a Q edge |
| checkerboard segment 2, ss, 1.0 V | states at each cycle's check (64 samples) | reference | 0 side changes, largest 0.02 mV |
| critical segment 1, tt | states at each cycle's check | reference | 0 side changes, largest 2.90 mV |

critical and checkerboard, which judge states at each cycle's check only, take reltol=2e-3. The decks
that time an edge (read_access, setup_hold, the model's macro read) and the gear decks (power, standby)
keep their settings. vntol=1e-4 added little once reltol was loosened, and trtol=30 moved Q edges across
the 5 ns grid for 4% more, so neither was taken.

## The hold butterflies on a circuit of their own

`rusage time` after each analysis of one hold_colhalf run at sf showed 4.8 s of set-up, 2.3 s for the
two writes and 7.7 s for the four 10 ms butterfly ramps, because every point of a ramp also solved the
static column. The butterflies now run on a second circuit, loaded with `source` inside the same run:
the run deck's own header (models, corner, seed) and the lone cell (benches/butterfly.inc, written by
tools/lone_cell.py). A run at sf took 6.6 s of CPU time alone against 14.9 s. Made by
`signoff sim SCRATCH hold_base hold_colhalf --corner sf,fs --samples 0|6 -j 2`:

| corner | figure | one circuit (landed) | lone cell |
|---|---|---|---|
| sf, 1.1 V, 70 C | hnm_mv, nominal | 294.086 mV | 294.035 mV |
| fs, 1.1 V, 70 C | hnm_mv, nominal | 367.250 mV | 367.121 mV |
| sf | sag of the six mismatch samples | 117.41 117.38 113.18 115.13 115.53 115.58 mV | the same |
| fs | sag of the six mismatch samples | 116.19 118.15 118.60 120.11 117.74 114.17 mV | the same |
| sf | hnm_mv of the six samples, mean | 270.4 mV | 275.6 mV |
| fs | hnm_mv of the six samples, mean | 359.3 mV | 361.7 mV |

The column's circuit and its mismatch draws are unchanged, so each sample's sag is the same. The lone
cell draws its own mismatch in its own circuit, so its samples differ from the landed ones one by one;
their means agree within 2%.

## The power deck on the trapezoidal method

power ran gear with a 1 ns step limit. `signoff sim SCRATCH power_base power_trap power_trap2 --corner tt -j 3`
on scratch copies that change only the .option and .tran lines, three runs side by side beside other work,
then tools/compare_runs.py on the states:

| settings | power_uw | VDD, VDDA current | run time | states on the 5 ns grid | states at each check |
|---|---|---|---|---|---|
| gear, 1 ns (landed) | 24.1535 uW | 19.288 uA, 0.8397 uA | 403 s | reference | reference |
| trap, bypass, 1 ns | 24.5209 uW (+1.52%) | 19.629 uA, 0.8051 uA | 274 s | 0 side changes, largest 20.1 mV | largest 0.18 mV |
| trap, bypass, 2 ns (taken) | 24.5103 uW (+1.48%) | 19.620 uA, 0.8049 uA | 250 s | 0 side changes, largest 19.9 mV | largest 0.26 mV |

Both trapezoidal runs read the power within 2% of gear and leave 0 errors, and the 2 ns limit of the
pattern decks costs nothing more, so power takes it.

## The array block's write deck

benches/array_write.sp simulates the extracted array block (4,208 kit MOSFETs) and judges every cell's
state at each check only, as critical and checkerboard do. Its first cut ran a 0.25 ns step limit and
the default truncation error factor. A scratch copy with the pattern decks' settings (2 ns step limit,
trtol=15, both with reltol=2e-3, trap, KLU, bypass) was run with
`signoff sim SCRATCH aw_new --corner C` at ss and at tt on commit 773f6e4 and compared by
tools/compare_runs.py with the states of the landed deck from the CI run of commit 153e851 (the same
circuit but for 0.07 um of the buffer's RBL met2, later trimmed to its box).

| corner | figure | landed | 2 ns, trtol=15 |
|---|---|---|---|
| ss, 1.1 V, 0 C | read_errors, flips, write_errors | 0, 0, 0 | 0, 0, 0 |
| ss | states on the 5 ns grid (37 samples of 256 vectors) | reference | 0 side changes, largest 54.4 mV (a half-selected cell inside the window) |
| ss | states at each check | reference | 0 side changes, largest 2.10 mV |
| tt, 1.2 V, 27 C | states on the 5 ns grid | reference | 0 side changes, largest 46.1 mV (at t = 0) |
| tt | states at each check | reference | 0 side changes, largest 1.02 mV |
| both | CPU of the whole `signoff sim`, extraction included | 104 s at tt (run alone, before CI) | 52.9 s at ss, 58.7 s at tt (four runs side by side) |

The deck takes them.

## After the column periphery was drawn

The drawn column periphery puts the extracted wdrv, cwldrv and tsb into every bench. One segment of
critical (segment 1 at tt) took 342.8 s of CPU on the extracted leaves against 314.1 s with those three
as schematics (`signoff sim ... critical --corner tt --at segment=1`, two runs side by side, commit
bf56be2), 9% more; their extractions hold 16, 10 and 22 kit MOSFETs against 14, 6 and 18 in the
schematics, since the wide devices are drawn in fingers. A single nominal hold_colhalf run at sf took
11.65 s against 10.19 s. The first CI run of the block (commit 153e851) took 251.7 CPU-minutes in
signoff's runs, but its pytest step, which simulates nothing, took 47.9 s against 29.7 and 35.6 s in the
two runs before, so the machine ran slow through it and the run's figures are not a measure of the
change alone.

Settings tried against this, each with `signoff sim SCRATCH BENCH --corner C` on a scratch copy of the
deck that changes one line, on commit 773f6e4:

| deck | setting | figure, landed | figure, changed | CPU | taken |
|---|---|---|---|---|---|
| read_access, ss | 2 ns step limit (from 0.25 ns) | 7.2311 ns | 7.0104 ns | | no: the access time moved by 3% |
| write_margin, fs, 1.1 V, 0 C | trapezoidal with bypass (from gear) | wm 212.69 mV, sag 101.92 mV | 210.55 mV, 100.94 mV | | no: the sag moved to within 1 mV of its row's floor |
| write_margin, sf, 1.1 V, 0 C | the same | wm 232.03 mV, sag 104.64 mV | 229.88 mV, 103.93 mV | | no |
| hold_colhalf, sf, nominal | trapezoidal with bypass | hnm 294.46 mV, sag 113.83 mV | 295.25 mV, 112.36 mV | 11.60 s against 10.40 s | no: 10% for a margin that moves up |
| hold_colhalf, sf, nominal | 0.25 ns step limit in the column's writes (from 0.1 ns), gear kept | hnm 294.46 mV, sag 113.83 mV | 293.98 mV, 114.74 mV | 11.60 s against 9.29 s | yes |
| hold_colhalf, fs, nominal | the same | hnm 368.36 mV, sag 116.53 mV | 365.95 mV, 119.11 mV | 9.13 s | yes |

hold_colhalf's column writes take the 0.25 ns step limit: the margin moves down by 0.5 and 2.4 mV, the
safe direction, for a fifth of the run's time. The model's whole-macro read takes device bypass, which
read_access took on the validation above (8.8405 against 8.8401 ns on the same case).
