# Differential-VDD assist: write margin with and without it

The write margin is the highest level of the low write bitline at which the selected cell still writes (write_margin, worse of writing 0 and 1). The bench parameter `assist` (default 1) is set to 0 to tie the CWL inputs of both generators to ground, so both cell rails stay on their switches through the write. It changes the testbench only, never a cell.

Sizes: hvt pull-ups at L = 0.25 um, row write access (WAL, WAR) at W = 1 um, generator keepers at L = 4 um, everything else as in the first cut.

## Margin at each corner, extracted core

Each corner at its own temperature, and both skews at 0 and 70 C, with the drawn pair and generator
extracted (commit 287830f, `make build` then, for each corner):

    signoff sim signoff/inibit.toml write_margin --corner CORNER --samples 0 --at assist=1,0 --at vdd=1.1,0.9 --at temp=TEMPS -j 2

Margins in mV (writing 0 / writing 1), sag at full swing in mV, worst corner at 1.1 V first. "no trip"
means that no level of the low write bitline, 0 V included, wrote the cell before the bench's sample 7 ns
after the window closed.

| corner | temp (C) | 1.1 V, assist | 1.1 V, held on | sag at 1.1 V | 0.9 V, assist | 0.9 V, held on | sag at 0.9 V |
|---|---|---|---|---|---|---|---|
| ss | 0 | 230 / 208 | 223 / 204 | 191 | no trip | no trip | - |
| sf | 0 | 284 / 232 | 275 / 228 | 178 | no trip | no trip | - |
| fs | 0 | 275 / 251 | 211 / 208 | 183 | 70 / 60 | 69 / 58 | 100 |
| fs | 70 | 320 / 299 | 213 / 211 | 198 | 144 / 123 | 104 / 98 | 154 |
| tt | 27 | 365 / 339 | 344 / 331 | 203 | 77 / 88 | 84 / 90 | 137 |
| sf | 70 | 471 / 406 | 447 / 404 | 221 | 86 / 121 | 91 / 125 | 143 |
| ff | 70 | 462 / 419 | 359 / 357 | 209 | 276 / 253 | 253 / 244 | 181 |

- At fs, the corner that limits the write, the assist is worth 1.21 times at 0 C and 1.42 times at 70 C
  at 1.1 V (worse side). At the other corners it moves the worse side by 0.5 to 2% at 1.1 V, and by
  17% at ff.
- At 0.9 V and 0 C no level writes at ss or sf, with or without the assist: the written cell has not
  settled 7 ns after the window. The specification asks for 0.9 V only at tt, 27 C (the stretch row,
  77 mV here), and holds ss and sf at 1.1 V.
- The sag is inside the plan's band of 100 to 250 mV at every corner at 1.1 V. It is mostly the X charge
  of the column's 15 half-selected cells, which the drawn pair made larger than the schematic's estimate.

## Margin at each corner, schematic with estimated wire loads

The runs that chose the sizes, before the core was drawn:

Each corner at its own temperature, and fs also at 0 C, schematic netlists, no mismatch. Margins in mV (writing 0 / writing 1), sag at full swing in mV.

    signoff sim signoff/inibit.toml write_margin --corner CORNER --samples 0 --at assist=1,0 --at vdd=1.1,0.9 --at temp=TEMP -j 3

`make margins CORNER=CORNER` runs the same command after the hold benches.

| corner | temp (C) | 1.1 V, assist | 1.1 V, held on | sag at 1.1 V, assist | 0.9 V, assist | 0.9 V, held on | sag at 0.9 V, assist |
|---|---|---|---|---|---|---|---|
| tt | 27 | 373.8 / 352.3 | 337.3 / 324.4 | 133.1 | 128.3 / 140.6 | 128.3 / 140.6 | 108.8 |
| ss | 0 | 234.2 / 238.5 | 232.0 / 238.5 | 124.6 | no trip | no trip | - |
| ff | 70 | 429.7 / 384.6 | 352.3 / 343.8 | 138.7 | 295.3 / 274.2 | 251.4 / 244.3 | 117.5 |
| sf | 70 | 500.6 / 412.5 | 446.9 / 399.6 | 144.5 | 160.0 / 191.6 | 160.0 / 193.4 | 131.3 |
| fs | 70 | 300.8 / 283.6 | 206.3 / 202.0 | 133.0 | 152.9 / 135.4 | 103.7 / 102.0 | 95.0 |
| fs | 0 | 275.0 / 253.5 | 202.0 / 197.7 | 113.3 | 96.7 / 84.4 | 89.6 / 79.1 | 69.0 |

- At fs the assist is worth 1.28 times at 0 C and 1.40 times at 70 C at 1.1 V (worse side), and 1.07 and 1.33 times at 0.9 V. On the first cut it was worth 1.6 to 1.7 times, because the first cut leaned on it more. The figures without the assist rose from 122 and 120 mV to 198 and 202 mV.
- At tt and sf at 0.9 V, and at ss at 1.1 V, the worse side moves by 2.2 mV at most with and without the assist, so the write there is not set by the rail of the pull-up.
- At ss, 0.9 V, 0 C no level writes 0, with or without the assist, so the bench gives no margin. The specification holds ss at 1.1 V only, and the first cut was not run at this point, so whether the longer pull-ups cause it is not known. The stretch checkerboard at ss, 1.0 V, 0 C already fails writes of 1.
- With the assist held on, the sag printed is what the X charge sharing draws through the closed switch.

The sag at full swing is inside the 100 to 250 mV aimed at every corner at 1.1 V (113 to 145 mV in the table). At the corners' own supplies it is 149.2 mV at tt, 1.2 V, 27 C and 175.6 mV at ff, 1.3 V, 70 C (trial at full swing of the same deck, run outside signoff on the signoff netlist, not committed). Over 150 mismatch samples at fs, 1.1 V, 0 C it ran from 87.8 to 128.6 mV (runs/mc_write_fs.md), so some samples fall below 100 mV.

## Column-half hold

    signoff sim signoff/inibit.toml hold_colhalf --corner sf --samples 50 -j 3

sf, 1.1 V, 70 C, 50 samples: mean - 3 sigma 207.0 mV (limit 100 mV), samples from 215.4 to 312.1 mV, sigma 21.3 mV, without mismatch 334.7 mV, no flips and no failed writes, sag 137.5 to 151.0 mV. The 50-sample run at fs was not made on the final sizes for lack of time. Without mismatch, on pull-up L = 0.25 um with WAL at 0.55 um, it gave 383.2 mV at fs and 300.9 mV at sf; a 50-sample run at fs with pull-ups at L = 0.3 um and WAL at 0.55 um gave a mean - 3 sigma of 331.1 mV.

## Standby

    signoff sim signoff/inibit.toml standby --corner ff -j 1

ff, 1.3 V, 70 C, whole macro: 0.964 nA a bit from VDDA (limit 2 nA, 0.967 nA on the first cut), 1581.7 nA from VDD and VDDA, no flips. read_access was not rerun. No read-port device changed, and QB, its input, only gained the longer gate of one pull-up and is static during a read.

## Planted fault for the assist

Two slips in the generator were tried on a scratch copy (not committed), fs, 1.1 V, 0 C, final sizes, same deck:

| slip | write margin (mV) | sag (mV) |
|---|---|---|
| none | 253.5 | 113.3 |
| the AND takes the other write bitline (WBL and WBLB swapped at the generator's ports), so the wrong rail drops | 197.7 | 46.8 |
| both switch pMOS gates tied to VSS, so the switches stay on | 197.7 | 46.1 |

Neither pulls the write margin under 120 mV, because the cell now writes at fs with 198 mV without any assist. Both push sag_mv out of the 100 to 250 mV band, from 113 to about 47 mV. A fault on the assist must therefore be judged on the sag (a project row on write_margin.sag_mv), not on the write row. Dropping the wrong rail gives exactly the margin of no assist, so the pull-up that is off during the fight does not matter to the trip.

The planted fault of signoff/inibit.toml is the first of these slips, drawn in the schematic and the layout script alike, and aimed at the rail_sag row.

## Sizing runs

Scratch runs of the write_margin deck as signoff writes it for fs, with edited sizes and the same control block and post-processing (not committed). Nominal figures, fs, 1.1 V, write margin in mV (worse of writing 0 and 1) and sag at full swing in mV.

| pull-up L (um) | keeper L (um) | WAL, WAR W (um) | margin 0 C | margin 70 C | sag 0 C | sag 70 C |
|---|---|---|---|---|---|---|
| 0.15 | 1 | 0.55 | 193.4 | 206.3 | 95 | 109 |
| 0.20 | 1 | 0.55 | 206.3 | 219.1 | 81 | 95 |
| 0.25 | 1 | 0.55 | 217.0 | 229.9 | 72 | 85 |
| 0.30 | 1 | 0.55 | 225.6 | 238.5 | 67 | 80 |
| 0.15 | 2 | 0.55 | 204.1 | 225.6 | 103 | 120 |
| 0.15 | 4 | 0.55 | 210.5 | 236.3 | 108 | 126 |
| 0.15 | 1 | 0.84 | 214.8 | 227.7 | 111 | 126 |
| 0.25 | 4 | 0.55 | 227.7 | 253.5 | 83 | 100 |
| 0.30 | 4 | 0.55 | 232.0 | 260.0 | 78 | 94 |

The second candidate (pull-up L = 0.25 um, keeper L = 4 um, WAL at 0.55 um) went into a mismatch run at fs, 0 C, which was stopped after 125 of 200 samples: mean 212.0 mV, sigma 30.3 mV, lowest 120.3 mV, mean - 3 sigma 121.2 mV. The longer pull-up had raised the mean but not narrowed the spread. Its three lowest samples (seeds 64, 62 and 121) were then rerun with each change below, same seeds, fs, 1.1 V, 0 C:

| change from pull-up 0.25 um, keeper 4 um, WAL 0.55 um | seed 64 | seed 62 | seed 121 | sag, seed 64 |
|---|---|---|---|---|
| none | 120.3 | 135.4 | 146.1 | 85 |
| WAL, WAR W = 0.84 um | 141.8 | 152.5 | 156.8 | 101 |
| pull-up L = 0.4 um | 131.1 | 146.1 | 156.8 | 68 |
| WAL, WAR W = 0.84 um, pull-up L = 0.3 um | 143.9 | 156.8 | 161.1 | 94 |
| WAL, WAR W = 1 um (chosen) | 146.1 | 156.8 | 161.1 | 111 |

Keeper length against sag at full swing, pull-up L = 0.3 um (mV): 

| keeper L (um) | fs 0 C | fs 70 C | ss 0 C | sf 0 C | sf 70 C | tt 1.2 V 27 C | ff 1.3 V 70 C |
|---|---|---|---|---|---|---|---|
| 1 | 66.9 | 79.8 | 74.7 | 84.8 | 87.9 | 91.5 | 109.9 |
| 2 | 73.2 | 88.3 | 79.5 | 89.1 | 94.3 | 97.8 | 116.3 |
| 4 | 77.5 | 93.6 | 84.0 | 92.1 | 98.0 | 101.3 | 119.0 |
| 8 | 78.5 | 94.8 | 82.8 | 91.3 | 97.4 | 100.5 | 117.0 |

With the keeper at 4 um, a switch-off delay device at L = 0.15 or 0.3 um in place of 0.5 um, or a switch pMOS at W = 0.42 um, moved the sag by 5 mV at most at any of these corners.
