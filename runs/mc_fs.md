Written by make mc CORNER=fs SAMPLES=50 from the table of signoff sim; the per-bench spread is in runs/mc_fs.log.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Selected-cell write margin, sf 1.1 V, 0 and 70 C, extracted core (both kit skew corners) | at least 120 | 251.37 | mV | fs temp=0 | 251.37 | 298.63 | met on the schematic |
| Column-half-selected hold margin with the write's rail drop, fs 1.1 V 70 C, mean - 3 sigma over mismatch (both kit skew corners) | at least 100 | 204.36 | mV | fs, 3sigma of 50 samples | 204.36 | 352.27 | met on the schematic |
| Selected-cell write margin at 0.9 V, tt, 27 C | at least 60 | 87.891 | mV | fs temp=27 vdd=0.9 | 87.891 | 87.891 | met on the schematic (stretch) |
| Rail sag of the differential-VDD assist in a write of each value, 1.1 V, 0 and 70 C (both kit skew corners) | at least 100, at most 250 | 197.93 | mV | fs temp=70 | 183.14 | 197.93 | met on the schematic |
