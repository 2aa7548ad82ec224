Written by make mc CORNER=fs SAMPLES=200 from the table of signoff sim; the per-bench spread is in runs/mc_fs.log.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Selected-cell write margin, sf 1.1 V, 0 and 70 C, extracted core | at least 120 | 193.36 | mV | fs temp=0 | 193.36 | 206.25 | met on the schematic |
| Column-half-selected hold margin with the write's rail drop, fs 1.1 V 70 C, mean - 3 sigma over mismatch | at least 100 | 220.67 | mV | fs, 3sigma of 200 samples | 220.67 | 394.17 | met on the schematic |
| Selected-cell write margin at 0.9 V, tt, 27 C | at least 60 | 70.312 | mV | fs temp=27 vdd=0.9 | 70.312 | 70.312 | met on the schematic (stretch) |
