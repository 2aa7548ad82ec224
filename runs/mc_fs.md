Written by make mc CORNER=fs SAMPLES=50 from the table of signoff sim; the per-bench spread is in runs/mc_fs.log.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Selected-cell write margin, sf 1.1 V, 0 and 70 C, extracted core (both kit skew corners) | at least 120 | 242.77 | mV | fs temp=0 | 242.77 | 287.89 | met on the schematic |
| Column-half-selected hold margin with the write's rail drop, fs 1.1 V 70 C, mean - 3 sigma over mismatch (both kit skew corners) | at least 100 | 216.29 | mV | fs, 3sigma of 50 samples | 216.29 | 361.58 | met on the schematic |
| Selected-cell write margin at 0.9 V, tt, 27 C | at least 60 | 80.859 | mV | fs temp=27 vdd=0.9 | 80.859 | 80.859 | met on the schematic (stretch) |
| Rail sag of the differential-VDD assist in a write of each value, 1.1 V, 0 and 70 C (both kit skew corners) | at least 100, at most 250 | 188.15 | mV | fs temp=70 | 173.5 | 188.15 | met on the schematic |
| Selected-cell write margin, 1.1 V, 0 and 70 C, mean - 3 sigma over mismatch | at least 120 | 119.52 | mV | fs temp=0, 3sigma of 50 samples | 119.52 | 399.75 | missed on the schematic |
| Hold margin of an unselected cell, mean - 3 sigma over mismatch | at least 100 | 393.42 | mV | fs, 3sigma of 50 samples | 393.42 | 517.68 | met on the schematic |
| Hold margin of a row-half-selected cell, mean - 3 sigma over mismatch | at least 100 | 395.97 | mV | fs, 3sigma of 50 samples | 395.97 | 511.19 | met on the schematic |
