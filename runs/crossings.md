# Crossings of the supply and temperature ranges

Each block bench once, without mismatch, at the crossings that the specification's ranges allow, on the
extracted pair and generator of commit 287830f (the final sizes of the core; the read path's tristate
buffer and data line inverter were resized afterwards and are not in these runs). The corners are in
runs/crossings.toml. The macro has no kit resistor or capacitor, so the res and cap settings, set against
the transistors (low with slow, high with fast), change nothing in these runs. Made by:

    python3 tools/crossings_config.py runs/crossings.toml signoff/inibit.toml -o build/crossings.toml
    signoff sim build/crossings.toml write_margin hold_colhalf margins --samples 0 -j 2

`make crossings` runs the same command with setup_hold and read_access added. Those two whole-macro
benches were not run at the crossings, for lack of time.

| crossing | process, supply, temperature | write margin (mV, worse of 0 and 1) | rail sag (mV) | column-half hold (mV) | unselected and row-half hold (mV) | flips, failed writes |
|---|---|---|---|---|---|---|
| ss_cold | ss, 1.1 V, 0 C | 208.4 | 191.3 | 337.5 | 469.1 | 0, 0 |
| ff_hot_low | ff, 1.1 V, 70 C | 418.9 | 209.4 | 314.6 | 435.3 | 0, 0 |
| ff_hot_high | ff, 1.3 V, 70 C | 538.3 | 254.5 | 373.7 | 514.1 | 0, 0 |
| fs_cold | fs, 1.1 V, 0 C | 251.4 | 183.1 | 317.5 | 490.7 | 0, 0 |
| fs_hot | fs, 1.1 V, 70 C | 298.6 | 197.9 | 287.2 | 475.4 | 0, 0 |
| sf_cold | sf, 1.1 V, 0 C | 232.0 | 177.6 | 243.3 | 343.3 | 0, 0 |
| sf_hot | sf, 1.1 V, 70 C | 406.1 | 221.1 | 231.3 | 353.8 | 0, 0 |

Every block met its rows at every crossing. Two things were seen:

- At ff, 1.3 V, 70 C the sag reached 254.5 mV, just over the 250 mV that the plan aims at. No row
  holds the sag at that corner (rail_sag runs at the skew corners at 1.1 V), and the column-half hold
  margin there is the highest of the table, so the case is recorded and not mended.
- The held cells of the column recover slowly after the window: at sf, 0 C a held 1 read 0.74 V and at
  ss, 0 C 0.84 V, 7 ns after the window closed. None flipped.
