# inibit

inibit is a 256-bit (64 words of 4 bits) single-port SRAM macro in SKY130 for
the packet and channel-state buffer of a low-power sensor radio. Its columns
are interleaved, so the four bits of a word sit four columns apart, and no
half-selected cell is disturbed from 1.1 to 1.3 V and 0 to 70 C.

The cell is a single-ended 10T cell with a transmission-gate read port. Its
write path is a series pair: a row write access device shared by two cells
of a row (gated by WWL) and a column access device in each cell (gated by
CWL), so a cell is opened for writing only where WWL crosses CWL. Each column
has two virtual cell rails, and a differential-VDD generator drops only the
rail of the pull-up that the write must overcome. The cell and the assist
follow "Column-Selection-Enabled 10T SRAM Utilizing Shared Diff-VDD Write and
Dropped-VDD Read for Power Reduction" (IEEE Transactions on VLSI Systems,
2019), sections II and III.

```
 CLK ---+------------------------------+
        |                              |
 +------v-------+ AQ DQ RD WR    +-----v-------+ RDEN, WREN
 | inibit_ctrl  |--------------->| wingate     |-------------------+
 | hand latches |<---------------| hand-drawn  | from CLK rise     |
 +------+-------+ RDEN WREN back +-------------+                   |
        | AQ                                                       |
 +------v------+ RWL RWLB WWL +--------------------------------+    |
 | predec x3   |------------->| 16 x 8 inibit_pair             |    |
 | rowdrv x16  |              | VDDM1, VDDM2 and RBL a column  |    |
 +-------------+              | WBL, WBLB a pair; 16 dvdd      |    |
                              +---+--------------+---------+---+    |
                  CWL, VDDM1/2    |   WBL/WBLB   |         | RBL    |
                   +--------------v-+ +----------v--+ +----v-----+  |
                   | cwldrv x16     | | wdrv x8     | | tsb x16  |<-+
                   +----------------+ +-------------+ +----+-----+
                                                           | DL x4
                                                      +----v-----+
                                                      | dout x4  |--> Q[3:0]
                                                      +----------+
```

## Results

The table below is spec/table.md of the `signoff run` made by `.ci/run` on a
clean clone of commit ead6893 on 2026-12-24. Every figure comes from the
schematic netlists with estimated wire loads; no block is drawn yet, so the
rows that the specification asks to be extracted (write margin, read access)
are schematic figures until the tile lands. Rows marked not measured are parts
not built yet, listed in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Selected-cell write margin, sf 1.1 V, 0 and 70 C, extracted core | at least 120 | 305.08 | mV | sf temp=0 | 305.08 | 388.87 | met on the schematic |
| Column-half-selected hold margin with the write's rail drop, fs 1.1 V 70 C, mean - 3 sigma over mismatch | at least 100 | 231.18 | mV | fs, 3sigma of 50 samples | 231.18 | 375.78 | met on the schematic |
| Read access time, CLK rise to Q, ss 1.1 V 0 C, extracted core | at most 10 | 8.539 | ns | ss | 8.539 | 8.539 | met on the schematic |
| Both values written and read back on every word of the critical row and column at 25 MHz: wrong bits read | at most 0 | 0 |  | tt segment=1 | 0 | 0 | met on the schematic |
| The same run: cells outside the written word that changed state (half-select flips) | at most 0 | 0 |  | tt segment=1 | 0 | 0 | met on the schematic |
| Standby leakage of the array supply VDDA per bit, ff 1.3 V 70 C, schematic array | at most 2 | 0.96738 | nA | ff | 0.96738 | 0.96738 | met on the schematic |
| Power from VDD and VDDA, random reads and writes at 25 MHz, tt 1.2 V 27 C, transistors | at most 70 | 17.659 | uW | tt | 17.659 | 17.659 | met on the schematic |
| Real-number SystemVerilog model against transistor read access time, at each corner | at most 15 |  | % |  |  |  | not measured |
| Whole array writes and reads a checkerboard and its inverse at 25 MHz, tt 1.2 V 27 C: wrong bits | at most 0 | 0 |  | tt segment=1 | 0 | 0 | met on the schematic |
| Self-checking bench around the model, and the reset test in Icarus: failed checks and unknown outputs | at most 0 |  |  |  |  |  | not measured |
| Controller through the kit's OpenROAD flow: worst setup slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| The same flow: worst hold slack at slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| The same flow: routing and design-rule violations after detailed routing | at most 0 |  |  |  |  |  | not measured |
| Whole-array checkerboard at 1.0 V, ss, 0 C | at most 0 | 176 |  | ss segment=1 temp=0 vdd=1.0 | 144 | 176 | missed on the schematic (stretch) |
| Selected-cell write margin at 0.9 V, tt, 27 C | at least 60 | 181.05 | mV | tt temp=27 vdd=0.9 | 181.05 | 181.05 | met on the schematic (stretch) |

## Use

`make typ` runs the main job: the whole array writes and reads a checkerboard
and its inverse at 25 MHz, 1.2 V, 27 C, and prints its error count and verdict.
`make test` runs the tests, as CI does.

Other targets:

| target | what it does |
|---|---|
| `make margins CORNER=sf` | hold butterflies of column-half-selected cells on the sagged rail, row-half-selected and unselected cells; write trip of the selected cell at 1.1 V and 0.9 V, with the assist and with its switches held on |
| `make mc CORNER=fs` | the same over 200 fixed-seed mismatch samples, table written to runs/ |
| `make tile` | redraws the pair, the generator and the 2 x 4 tile, then runs `signoff run signoff/tile.toml` (DRC, LVS, extraction, the tile write bench at tt, ss and ff, the planted layout fault) |
| `make tile-gds`, `make tile-png` | the GDS alone, or the GDS and doc/tile.png |
| `make model`, `make logic` | not built yet; they exit with an error |

The project needs `signoff`, the sign-off command of this workplace, with
ngspice 45, Yosys with read_slang, the sky130A kit under `$PDK_ROOT`, and the
Python packages in requirements.txt.
The last line that `signoff run` prints decides: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failed item stands on `signoff/pending`.

A whole-macro ngspice run holds about 3.3 GB, so `make test` runs six at a
time (`JOBS`). The CI run named above took 56 minutes on 8 cores with five
at a time, well over the 30 minutes aimed at; nearly all of it is the 18
whole-macro segments (ten critical, four checkerboard, four at the 1.0 V
stretch corner) at 10 to 15 s a cycle.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; inibit_array and inibit_macro hold instances only and are written by tools/gen_levels.py |
| rtl/, syn/, mk/ | the controller in SystemVerilog with models of its two hand-written cells, its Yosys script and its make rules |
| benches/ | plain ngspice decks, one a figure of the specification |
| layout/ | the gdstk script that draws the pair, the generator and the tile into build/gds/ |
| tools/ | measurement code (noise margin, write trip, access time, state check) and the stimulus generator |
| tests/ | pytest tests; tests/cases holds inputs the project writes itself, tests/faults the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design failures |
