Written by make assist from the write_margin runs of

    signoff sim signoff/inibit.toml write_margin --corner ss --samples 0 --at assist=1,0 --at vdd=1.1,0.9 --at temp=0
    signoff sim signoff/inibit.toml write_margin --corner fs --samples 0 --at assist=1,0 --at vdd=1.1,0.9 --at temp=0,70
    signoff sim signoff/inibit.toml write_margin --corner sf --samples 0 --at assist=1,0 --at vdd=1.1,0.9 --at temp=0,70
    signoff sim signoff/inibit.toml write_margin --corner tt --samples 0 --at assist=1,0 --at vdd=1.1,0.9 --at temp=27
    signoff sim signoff/inibit.toml write_margin --corner ff --samples 0 --at assist=1,0 --at vdd=1.1,0.9 --at temp=70

Margins in mV, writing 0 / writing 1; worth is the worse side with the assist over the worse side held on; sag at full swing in mV.

| corner | temp (C) | 1.1 V, assist | 1.1 V, held on | worth at 1.1 V | sag at 1.1 V, assist | sag at 1.1 V, held on | 0.9 V, assist | 0.9 V, held on | worth at 0.9 V | sag at 0.9 V, assist | sag at 0.9 V, held on |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss | 0 | 223.4 / 219.1 | 219.1 / 219.1 | 1.00 | 105.8 | 37.4 | no trip | no trip | - | 0.7 | 0.8 |
| fs | 0 | 270.7 / 244.9 | 208.4 / 206.2 | 1.19 | 104.6 | 44.4 | 79.1 / 65.0 | 75.6 / 63.3 | 1.03 | 74.6 | 19.4 |
| fs | 70 | 296.5 / 277.1 | 214.8 / 212.7 | 1.30 | 117.9 | 52.1 | 147.7 / 121.3 | 112.5 / 105.5 | 1.15 | 94.5 | 28.4 |
| sf | 0 | 266.4 / 240.6 | 260.0 / 238.5 | 1.01 | 105.7 | 34.5 | no trip | no trip | - | 0.5 | 0.6 |
| sf | 70 | 477.0 / 403.9 | 451.2 / 395.3 | 1.02 | 114.6 | 45.0 | 89.6 / 152.9 | 91.4 / 154.7 | 0.98 | 97.3 | 25.4 |
| tt | 27 | 354.5 / 337.3 | 337.3 / 320.1 | 1.05 | 107.8 | 42.5 | 70.3 / 100.2 | 73.8 / 102.0 | 0.95 | 88.6 | 24.2 |
| ff | 70 | 406.1 / 371.7 | 343.8 / 341.6 | 1.09 | 112.1 | 48.3 | 263.7 / 242.6 | 244.3 / 233.8 | 1.04 | 95.9 | 31.2 |
