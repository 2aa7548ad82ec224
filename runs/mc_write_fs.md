# Write margin under mismatch at fs

Final sizes (hvt pull-ups at L = 0.25 um, WAL and WAR at W = 1 um, generator keepers at L = 4 um), schematic netlists, fs (slow nMOS, fast pMOS), 1.1 V, 0 C, fixed seeds 1 to 150:

    signoff sim signoff/inibit.toml write_margin --corner fs --samples 150 --at temp=0 -j 3

The run took 43 minutes on three parallel runs (117 CPU-minutes for 152 decks, 46 s each). The 200 samples at 0 and 70 C that were planned did not fit the time, so 70 C has no mismatch run on these sizes. 0 C is the lower of the two temperatures without mismatch (253.5 mV against 283.6 mV at 70 C, runs/assist.md).

Spread as signoff prints it for the 150 samples:

| figure | least | greatest | sigma |
|---|---|---|---|
| wm0_mv (writing 0) | 152.54 | 354.49 | 37.5 |
| wm1_mv (writing 1) | 146.09 | 339.45 | 39 |
| wm_mv (worse of the two) | 146.09 | 333.01 | 36.6 |
| sag_mv | 87.797 | 128.58 | 6.71 |

From the wm_mv of each sample (post.log of each run): mean 243.6 mV, sigma 36.6 mV, mean - 3 sigma 133.8 mV, lowest 146.1 mV (seed 64). No sample failed to write or disturbed another cell.

Table of the same run (the write row takes the run without mismatch; the stretch row ran at 0 C because of `--at temp=0`):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Selected-cell write margin, sf 1.1 V, 0 and 70 C, extracted core (both kit skew corners) | at least 120 | 253.51 | mV | fs temp=0.0 | 253.51 | 253.51 | met on the schematic |
| Selected-cell write margin at 0.9 V, tt, 27 C | at least 60 | 84.375 | mV | fs temp=0.0 vdd=0.9 | 84.375 | 84.375 | met on the schematic (stretch) |
