Written by make assist (its last step, make assist-table) from the write_margin runs of

    signoff sim signoff/inibit.toml write_margin --corner ss --samples 0 --at assist=1,0 --at vdd=1.1,0.9 --at temp=0
    signoff sim signoff/inibit.toml write_margin --corner fs --samples 0 --at assist=1,0 --at vdd=1.1,0.9 --at temp=0,70
    signoff sim signoff/inibit.toml write_margin --corner sf --samples 0 --at assist=1,0 --at vdd=1.1,0.9 --at temp=0,70
    signoff sim signoff/inibit.toml write_margin --corner tt --samples 0 --at assist=1,0 --at vdd=1.1,0.9 --at temp=27
    signoff sim signoff/inibit.toml write_margin --corner ff --samples 0 --at assist=1,0 --at vdd=1.1,0.9 --at temp=70

Margins in mV, writing 0 / writing 1, over the loaded background (X and XB opposite to their cells, the deepest sag) and the quiet one (each equal to its cell). Worst is the lowest of both values and backgrounds, worth the worst with the assist over the worst held on, and the sag is at full swing over the loaded background, in mV.

| corner | temp (C) | VDD (V) | assist, loaded | assist, quiet | held on, loaded | held on, quiet | worst, assist | worst, held on | worth | sag, assist | sag, held on |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 0 | 1.1 | 223.4 / 219.1 | 221.3 / 217.0 | 219.1 / 219.1 | 219.1 / 217.0 | 217.0 | 217.0 | 1.00 | 105.8 | 37.4 |
| fs | 0 | 1.1 | 270.7 / 244.9 | 227.7 / 212.7 | 208.4 / 206.2 | 202.0 / 199.8 | 212.7 | 199.8 | 1.06 | 104.6 | 44.4 |
| fs | 70 | 1.1 | 296.5 / 277.1 | 255.7 / 240.6 | 214.8 / 212.7 | 208.4 / 208.4 | 240.6 | 208.4 | 1.15 | 117.9 | 52.1 |
| sf | 0 | 1.1 | 266.4 / 240.6 | 260.0 / 238.5 | 260.0 / 238.5 | 260.0 / 238.5 | 238.5 | 238.5 | 1.00 | 105.7 | 34.5 |
| sf | 70 | 1.1 | 477.0 / 403.9 | 410.4 / 384.6 | 451.2 / 395.3 | 434.0 / 386.7 | 384.6 | 386.7 | 0.99 | 114.6 | 45.0 |
| tt | 27 | 1.1 | 354.5 / 337.3 | 313.7 / 300.8 | 337.3 / 320.1 | 324.4 / 305.1 | 300.8 | 305.1 | 0.99 | 107.8 | 42.5 |
| ff | 70 | 1.1 | 406.1 / 371.7 | 339.5 / 333.0 | 343.8 / 341.6 | 335.2 / 333.0 | 333.0 | 333.0 | 1.00 | 112.1 | 48.3 |
| ss | 0 | 0.9 | no trip | no trip | no trip | no trip | no trip | no trip | - | 0.7 | 0.8 |
| fs | 0 | 0.9 | 79.1 / 65.0 | 72.1 / 61.5 | 75.6 / 63.3 | 73.8 / 61.5 | 61.5 | 61.5 | 1.00 | 74.6 | 19.4 |
| fs | 70 | 0.9 | 147.7 / 121.3 | 112.5 / 98.4 | 112.5 / 105.5 | 105.5 / 98.4 | 98.4 | 98.4 | 1.00 | 94.5 | 28.4 |
| sf | 0 | 0.9 | no trip | no trip | no trip | no trip | no trip | no trip | - | 0.5 | 0.6 |
| sf | 70 | 0.9 | 89.6 / 152.9 | 91.4 / 154.7 | 91.4 / 154.7 | 93.2 / 154.7 | 89.6 | 91.4 | 0.98 | 97.3 | 25.4 |
| tt | 27 | 0.9 | 70.3 / 100.2 | 73.8 / 100.2 | 73.8 / 102.0 | 75.6 / 102.0 | 70.3 | 73.8 | 0.95 | 88.6 | 24.2 |
| ff | 70 | 0.9 | 263.7 / 242.6 | 235.5 / 221.5 | 244.3 / 233.8 | 237.3 / 226.8 | 221.5 | 226.8 | 0.98 | 95.9 | 31.2 |
