# Write margin under mismatch over both backgrounds

50 fixed-seed mismatch samples of write_margin at 0 C on sf and fs, 1.1 V, after the bench took the quiet background as well as the loaded one (commit 276c3d2, the tree of the CI run). Made by:

    signoff sim runs/mc.toml write_margin --corner fs,sf --samples 50 --at temp=0 -j 7 --out build/mc_quiet

The write margin's aim under mismatch is a mean - 3 sigma of at least 120 mV. Worse of the two values, in mV, worst over both backgrounds and over each alone (the loaded background alone is what runs/mc_fs.md and runs/mc_sf.md measured):

| corner | samples | worst: mean, sigma | worst: mean - 3 sigma, lowest | loaded alone: mean - 3 sigma, lowest | quiet alone: mean - 3 sigma, lowest | samples where the quiet background is worse | sag over the samples |
|---|---|---|---|---|---|---|---|
| fs, 1.1 V, 0 C | 50 | 200.3, 22.4 | 133.2, 161.1 | 164.6, 189.1 | 133.2, 161.1 | 50 | 94.6 to 114.8 |
| sf, 1.1 V, 0 C | 50 | 221.9, 28.1 | 137.7, 148.2 | 141.5, 150.4 | 137.7, 148.2 | 49 | 104.0 to 111.8 |

The per-background figures were read from each sample's post.log (wm0_loaded_mv, wm1_loaded_mv, wm0_quiet_mv, wm1_quiet_mv). The 0.9 V stretch row that signoff sim also ran at sf, 0 C finds no trip there, as in runs/assist.md, so the command exits 1. signoff sim's table:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Selected-cell write margin, sf 1.1 V, 0 and 70 C, extracted core (both kit skew corners) | at least 120 | 212.69 | mV | fs temp=0.0 | 212.69 | 238.48 | met on the schematic |
| Selected-cell write margin at 0.9 V, tt, 27 C | at least 60 |  | mV |  |  |  | not measured (stretch) |
| Rail sag of the differential-VDD assist in a write of each value, 1.1 V, 0 and 70 C (both kit skew corners) | at least 100, at most 250 | 104.56 | mV | fs temp=0.0 | 104.56 | 105.73 | met on the schematic |
| Selected-cell write margin, 1.1 V, 0 and 70 C, mean - 3 sigma over mismatch | at least 120 | 133.21 | mV | fs temp=0.0, 3sigma of 50 samples | 133.21 | 306.05 | met on the schematic |
