# Crossings of the supply and temperature ranges

Each block bench and the read_access and setup_hold whole-macro benches once, without mismatch, at the
crossings that the specification's ranges allow, on the extracted dense pair and generator of commit
f96f377 (column access at 0.5 um). The corners are in runs/crossings.toml. The macro has no kit resistor
or capacitor, so the res and cap settings, set against the transistors (low with slow, high with fast),
change nothing in these runs. Made by `make crossings JOBS=3`, which runs:

    python3 tools/crossings_config.py runs/crossings.toml signoff/inibit.toml -o build/crossings.toml
    signoff sim build/crossings.toml write_margin hold_colhalf margins setup_hold read_access --samples 0 -j 3

The log is runs/crossings.log.

| crossing | process, supply, temperature | write margin (mV, worse of 0 and 1) | rail sag (mV) | column-half hold (mV) | unselected and row-half hold (mV) | flips, failed writes | read access (ns) | read_access errors | setup_hold errors |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | ss, 1.1 V, 0 C | 219.1 | 105.8 | 404.8 | 469.1 | 0, 0 | 7.33 | 0 | 0 |
| ff_hot_low | ff, 1.1 V, 70 C | 371.7 | 112.1 | 374.7 | 435.3 | 0, 0 | 3.13 | 0 | 0 |
| ff_hot_high | ff, 1.3 V, 70 C | 482.4 | 136.9 | 441.0 | 514.1 | 0, 0 | 2.04 | 0 | 0 |
| fs_cold | fs, 1.1 V, 0 C | 244.9 | 104.6 | 394.2 | 490.7 | 0, 0 | 5.33 | 0 | 0 |
| fs_hot | fs, 1.1 V, 70 C | 277.2 | 117.9 | 367.3 | 475.4 | 0, 0 | 4.63 | 0 | 0 |
| sf_cold | sf, 1.1 V, 0 C | 240.6 | 105.7 | 286.4 | 343.3 | 0, 0 | 7.01 | 0 | 0 |
| sf_hot | sf, 1.1 V, 70 C | 403.9 | 114.6 | 294.1 | 353.8 | 0, 0 | 4.04 | 0 | 0 |

Every bench met its rows at every crossing, and read access stays under the specification's 10 ns at
each, the slowest being ss, 1.1 V, 0 C.

- setup_hold at sf, 1.1 V, 0 C, which had never run, gives 0 errors. At sf, 1.0 V, 0 C, below the supply
  range, it gives 16 errors on the routed controller (doc/failures.md).
- The sag now lies between 104.6 and 136.9 mV, well inside the 100 to 250 mV aimed at, where the old
  pair reached 254.5 mV at ff, 1.3 V, 70 C. At fs and sf, 1.1 V, 0 C it is within 6 mV of the floor.
- The held cells of the column recover within 5.22 ns of the window's close at the slowest crossing
  (runs/recovery.md).

The table of the old pair (commit 287830f, without the two whole-macro benches) had write margins of 208.4
to 538.3 mV, sags of 177.6 to 254.5 mV and column-half holds of 231.3 to 373.7 mV.

## Write margin over both backgrounds

After write_margin took the quiet background as well as the loaded one (commit 276c3d2), the bench was
run again at every crossing:

    python3 tools/crossings_config.py runs/crossings.toml signoff/inibit.toml -o build/crossings.toml
    signoff sim build/crossings.toml write_margin --samples 0 -j 7 --out build/cross_wm

Worse of writing 0 and 1, in mV; the sag is unchanged, since it is taken over the loaded background.

| crossing | process, supply, temperature | loaded background | quiet background | write margin, worse of both | rail sag (mV) |
|---|---|---|---|---|---|
| ss_cold | ss, 1.1 V, 0 C | 219.1 | 217.0 | 217.0 | 105.8 |
| ff_hot_low | ff, 1.1 V, 70 C | 371.7 | 333.0 | 333.0 | 112.1 |
| ff_hot_high | ff, 1.3 V, 70 C | 482.4 | 441.8 | 441.8 | 136.9 |
| fs_cold | fs, 1.1 V, 0 C | 244.9 | 212.7 | 212.7 | 104.6 |
| fs_hot | fs, 1.1 V, 70 C | 277.1 | 240.6 | 240.6 | 117.9 |
| sf_cold | sf, 1.1 V, 0 C | 240.6 | 238.5 | 238.5 | 105.7 |
| sf_hot | sf, 1.1 V, 70 C | 403.9 | 384.6 | 384.6 | 114.6 |

The quiet background is the worse at every crossing, and the lowest margin is now 212.7 mV at fs, 1.1 V,
0 C. The other columns of the table above were not rerun.
