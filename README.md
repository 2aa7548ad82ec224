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

RESULTS

## Use

`make typ` runs the main job: the whole array writes and reads a checkerboard
and its inverse at 25 MHz, 1.2 V, 27 C, and prints its error count and verdict.
`make test` runs the tests, as CI does.

Other targets:

| target | what it does |
|---|---|
| `make margins CORNER=sf` | hold butterflies of column-half-selected cells on the sagged rail, row-half-selected and unselected cells; write trip of the selected cell at 1.1 V and 0.9 V, with the assist and with its switches held on |
| `make mc CORNER=fs` | the same over 200 fixed-seed mismatch samples (`SAMPLES`), table written to runs/ |
| `make crossings` | each block's shortest bench once at the crossings of the supply and temperature ranges (runs/crossings.toml), log written to runs/ |
| `make tile` | redraws the pair, the generator and the 2 x 4 tile, then runs `signoff run signoff/tile.toml` (DRC, LVS, extraction, the tile write bench at tt, ss and ff, the planted layout fault) |
| `make tile-gds`, `make tile-png` | the GDS alone, or the GDS and doc/tile.png |
| `make model`, `make logic` | not built yet; they exit with an error |

The project needs `signoff`, the sign-off command of this workplace, with
ngspice 45, Yosys with read_slang, the sky130A kit under `$PDK_ROOT`, and the
Python packages in requirements.txt.
The last line that `signoff run` prints decides: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failed item stands on `signoff/pending`.

A whole-macro ngspice run holds about 3.3 GB, so `make test` runs as many at a
time as there are cores or 3.6 GB of available memory, whichever is fewer
(`JOBS`), and prints the CPU time of each bench at the end. CI_TIME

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
