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
 | hand latches |<---------------| hand SPICE  | from CLK rise     |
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
clean clone of commit 4f95308 on 2026-12-25, with an empty HOME and nothing
else running. Both configurations ended SIGNOFF PASS, with signoff/pending
empty. The array's drawn leaves (the pair, the generator, the write driver,
the column wordline driver and the tristate buffer) are simulated from their
extracted netlists in every bench; the row and output periphery (row drivers,
predecoders, window gate, data outputs) is still schematic with estimated wire
loads, which is why signoff marks each transistor figure "on the schematic".
The power row's run makes 24 random reads and writes into an array that
starts at all 1s, so 11 of its 12 reads return 1111.
doc/figures.md gives every figure of the run by corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Selected-cell write margin, sf 1.1 V, 0 and 70 C, extracted core (both kit skew corners) | at least 120 | 212.69 | mV | fs temp=0 | 212.69 | 375.98 | met on the schematic |
| Column-half-selected hold margin with the write's rail drop, fs 1.1 V 70 C, mean - 3 sigma over mismatch (both kit skew corners) | at least 100 | 200.63 | mV | sf, 3sigma of 50 samples | 200.63 | 432.68 | met on the schematic |
| Read access time, CLK rise to Q, ss 1.1 V 0 C, extracted core | at most 10 | 7.3148 | ns | ss | 7.3148 | 7.3148 | met on the schematic |
| Both values written and read back on every word of the critical row and column at 25 MHz: wrong bits read | at most 0 | 0 |  | tt segment=1 | 0 | 0 | met on the schematic |
| The same run: cells outside the written word that changed state (half-select flips) | at most 0 | 0 |  | tt segment=1 | 0 | 0 | met on the schematic |
| Standby leakage of the array supply VDDA per bit, ff 1.3 V 70 C, schematic array | at most 2 | 0.9179 | nA | ff | 0.9179 | 0.9179 | met on the schematic |
| Power from VDD and VDDA, random reads and writes at 25 MHz, tt 1.2 V 27 C, transistors | at most 70 | 26.352 | uW | tt | 26.352 | 26.352 | met on the schematic |
| Real-number SystemVerilog model against transistor read access time, at each corner | at most 15 | 1.67 | % | sf | 1.09 | 1.67 | met on the schematic |
| Whole array writes and reads a checkerboard and its inverse at 25 MHz, tt 1.2 V 27 C: wrong bits | at most 0 | 0 |  | tt segment=1 | 0 | 0 | met on the schematic |
| Self-checking bench around the model, and the reset test in Icarus: failed checks and unknown outputs | at most 0 | 0 |  | tt | 0 | 0 | met |
| Controller through the kit's OpenROAD flow: worst setup slack at slow and fast corners, 5% derate | at least 0 | 2.7395 | ns | tt | 2.7395 | 2.7395 | met |
| The same flow: worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.2003 | ns | tt | 0.2003 | 0.2003 | met |
| The same flow: routing and design-rule violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| Whole-array checkerboard at 1.0 V, ss, 0 C | at most 0 | 0 |  | ss segment=1 temp=0 vdd=1.0 | 0 | 0 | met on the schematic (stretch) |
| Selected-cell write margin at 0.9 V, tt, 27 C | at least 60 | 72.07 | mV | tt temp=27 vdd=0.9 | 72.07 | 72.07 | met on the schematic (stretch) |
| Setup 10 ns and hold 2 ns on A, D, CEN and WEN at 25 MHz: wrong bits read or written, and flips | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Standby run, each of all 0, all 1 and checkerboard: cells that changed state | at most 0 | 0 |  | ff | 0 | 0 | met on the schematic |
| Read access run: wrong bits written or read, and flips | at most 0 | 0 |  | ss | 0 | 0 | met on the schematic |
| Power run of random reads and writes: wrong bits written or read, and flips | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| The same setup and hold at ss, 1.0 V, 0 C, where the checkerboard's stretch row runs | at most 0 | 0 |  | ss temp=0 vdd=1.0 | 0 | 0 | met on the schematic |
| Read access time of the real-number model, CLK rise to Q, ss 1.1 V 0 C, parameterised from block runs | at most 10 | 7.335 | ns | ss | 7.335 | 7.335 | met on the schematic |
| Rail sag of the differential-VDD assist in a write of each value, 1.1 V, 0 and 70 C (both kit skew corners) | at least 100, at most 250 | 101.92 | mV | fs temp=0 | 101.92 | 116.53 | met on the schematic |

signoff/array.toml checks the drawn leaves and the array block they make
(DRC, LVS and extraction of each) and simulates the extracted block alone. In
the same CI run its one row, 1111 and then 0000 written into the far word with
every other cell checked, gave 0 wrong cells at tt, ss and ff, and both of its
planted layout faults were caught by LVS.

Each row's worst figure in four CI runs: on the old pair (commit 0a5bb88), on
the dense pair (commit a792229), on the dense pair after the simulator
changes of D3 with the periphery still schematic (commit 276c3d2), and in the
run above, on the drawn column periphery. Since a792229 write_margin bisects
over a quiet column as well as the loaded one, hold_colhalf draws its
butterfly cell's mismatch in a circuit of its own, and power runs the
trapezoidal method. Since 276c3d2 the tristate buffer has no wire estimates,
and the macro level adds each data line's wire as the extracted block
measures it (doc/design_review.rst, R16, D3 and A1; runs/simulator_settings.md).

| Row | Limit | Old pair, 0a5bb88 | Dense pair, a792229 | Schematic periphery, 276c3d2 | Drawn periphery, 4f95308 | Unit |
|---|---|---|---|---|---|---|
| Selected-cell write margin, sf 1.1 V, 0 and 70 C, extracted core (both kit skew corners) | at least 120 | 216.99 (sf temp=0) | 240.62 (sf temp=0) | 212.69 (fs temp=0) | 212.69 (fs temp=0) | mV |
| Column-half-selected hold margin with the write's rail drop, fs 1.1 V 70 C, mean - 3 sigma over mismatch (both kit skew corners) | at least 100 | 149.97 (sf, 3sigma of 50 samples) | 197.64 (sf, 3sigma of 50 samples) | 201.63 (sf, 3sigma of 50 samples) | 200.63 (sf, 3sigma of 50 samples) | mV |
| Read access time, CLK rise to Q, ss 1.1 V 0 C, extracted core | at most 10 | 9.0164 (ss) | 7.3307 (ss) | 7.3307 (ss) | 7.3148 (ss) | ns |
| Both values written and read back on every word of the critical row and column at 25 MHz: wrong bits read | at most 0 | 0 (tt segment=1) | 0 (tt segment=1) | 0 (tt segment=1) | 0 (tt segment=1) |  |
| The same run: cells outside the written word that changed state (half-select flips) | at most 0 | 0 (tt segment=1) | 0 (tt segment=1) | 0 (tt segment=1) | 0 (tt segment=1) |  |
| Standby leakage of the array supply VDDA per bit, ff 1.3 V 70 C, schematic array | at most 2 | 0.85678 (ff) | 0.94262 (ff) | 0.94262 (ff) | 0.9179 (ff) | nA |
| Power from VDD and VDDA, random reads and writes at 25 MHz, tt 1.2 V 27 C, transistors | at most 70 | 25.553 (tt) | 24.154 (tt) | 24.51 (tt) | 26.352 (tt) | uW |
| Real-number SystemVerilog model against transistor read access time, at each corner | at most 15 | 1.49 (fs) | 1.81 (ss) | 1.81 (ss) | 1.67 (sf) | % |
| Whole array writes and reads a checkerboard and its inverse at 25 MHz, tt 1.2 V 27 C: wrong bits | at most 0 | 0 (tt segment=1) | 0 (tt segment=1) | 0 (tt segment=1) | 0 (tt segment=1) |  |
| Self-checking bench around the model, and the reset test in Icarus: failed checks and unknown outputs | at most 0 | 0 (tt) | 0 (tt) | 0 (tt) | 0 (tt) |  |
| Controller through the kit's OpenROAD flow: worst setup slack at slow and fast corners, 5% derate | at least 0 | 3.1675 (tt) | 2.7395 (tt) | 2.7395 (tt) | 2.7395 (tt) | ns |
| The same flow: worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.2225 (tt) | 0.2003 (tt) | 0.2003 (tt) | 0.2003 (tt) | ns |
| The same flow: routing and design-rule violations after detailed routing | at most 0 | 0 (tt) | 0 (tt) | 0 (tt) | 0 (tt) |  |
| Whole-array checkerboard at 1.0 V, ss, 0 C | at most 0 | 0 (ss segment=1 temp=0 vdd=1.0) | 0 (ss segment=1 temp=0 vdd=1.0) | 0 (ss segment=1 temp=0 vdd=1.0) | 0 (ss segment=1 temp=0 vdd=1.0) |  |
| Selected-cell write margin at 0.9 V, tt, 27 C | at least 60 | 66.797 (tt temp=27 vdd=0.9) | 70.312 (tt temp=27 vdd=0.9) | 70.312 (tt temp=27 vdd=0.9) | 72.07 (tt temp=27 vdd=0.9) | mV |
| Setup 10 ns and hold 2 ns on A, D, CEN and WEN at 25 MHz: wrong bits read or written, and flips | at most 0 | 0 (tt) | 0 (tt) | 0 (tt) | 0 (tt) |  |
| Standby run, each of all 0, all 1 and checkerboard: cells that changed state | at most 0 | 0 (ff) | 0 (ff) | 0 (ff) | 0 (ff) |  |
| Read access run: wrong bits written or read, and flips | at most 0 | 0 (ss) | 0 (ss) | 0 (ss) | 0 (ss) |  |
| Power run of random reads and writes: wrong bits written or read, and flips | at most 0 | 0 (tt) | 0 (tt) | 0 (tt) | 0 (tt) |  |
| The same setup and hold at ss, 1.0 V, 0 C, where the checkerboard's stretch row runs | at most 0 | 0 (ss temp=0 vdd=1.0) | 0 (ss temp=0 vdd=1.0) | 0 (ss temp=0 vdd=1.0) | 0 (ss temp=0 vdd=1.0) |  |
| Read access time of the real-number model, CLK rise to Q, ss 1.1 V 0 C, parameterised from block runs | at most 10 | 9.006 (ss) | 7.244 (ss) | 7.244 (ss) | 7.335 (ss) | ns |
| Rail sag of the differential-VDD assist in a write of each value, 1.1 V, 0 and 70 C (both kit skew corners) | at least 100, at most 250 | 203.7 (sf temp=70) | 104.56 (fs temp=0) | 104.56 (fs temp=0) | 101.92 (fs temp=0) | mV |


Mismatch, crossings and recovery runs made outside CI are in runs/mc_fs.md,
runs/mc_sf.md, runs/crossings.md and runs/recovery.md, and the assist's table
in runs/assist.md.

## Use

Two commands do all the set-up on a machine with the tools and the kit. Each
first installs the Python packages of requirements.txt (the file CI uses too),
and a missing tool or kit stops it with one line naming what is missing.

- `make typ` runs the main job: the whole array writes and reads a checkerboard
  and its inverse at 25 MHz, 1.2 V, 27 C, in four segments at once. It prints
  the state of the runs every half minute and ends with the error count and
  PASS or FAIL. On a clean clone of commit b893c6f (the dense pair) with an
  empty HOME and nothing else running it took 424 s on 8 cores and 27.0
  CPU-minutes, with a progress line every 30 s, and its last line was
  `typ: checkerboard.errors = 0 (at most 0) in 4 of 4 runs (...): PASS`.
  signoff's own lines above it also print the 1.0 V stretch row, which here is
  judged at the typical conditions that make typ sets, not at 1.0 V.
- `make test` runs the tests, as CI does: pytest, the controller's flow, then
  `signoff run` on signoff/array.toml and signoff/inibit.toml.

Other targets:

| target | what it does |
|---|---|
| `make margins CORNER=sf` | hold butterflies of column-half-selected cells on the sagged rail, row-half-selected and unselected cells; write trip of the selected cell at 1.1 V and 0.9 V, with the assist and with its switches held on |
| `make assist` | the write margin with the assist and with its switches held on, over the loaded and the quiet background of the column, at 1.1 V and 0.9 V, every corner at its own temperature and both skews at 0 and 70 C, table written to runs/assist.md |
| `make mc CORNER=fs` | the write trip and the three hold margins over 200 fixed-seed mismatch samples (`SAMPLES`), table written to runs/ |
| `make crossings` | each block's shortest bench and the read_access and setup_hold whole-macro benches once at the crossings of the supply and temperature ranges (runs/crossings.toml), log written to runs/ |
| `make recovery` | the column's recovery after a write window at every crossing, and back-to-back writes of one word column at the slowest, table written to runs/recovery.md |
| `make array` | redraws every drawn leaf and the array block with its column periphery, then runs `signoff run signoff/array.toml` (DRC, LVS and extraction of each, the write of the far word on the extracted block at tt, ss and ff, the planted layout faults) |
| `make array-gds`, `make array-png` | the GDS alone, or the GDS and doc/array_corner.png |
| `make logic` | the self-checking bench of the real-number model (rtl/inibit_model.sv) with the budget delays and with unequal delays for 0 and 1, and the reset test on the controller's RTL and on its mapped netlist, in Icarus; prints `logic.failures` |
| `make flow` | places and routes the controller through OpenROAD-flow-scripts (`$FLOW_HOME`), prints its slack and violations, and writes the routed netlist that setup_hold simulates (build/inibit_ctrl_routed.spice); `make test` and `make crossings` run it first |
| `make model` | a million seeded random cycles through the model against the bench's reference memory, result written to runs/model_soak.md |
| `make plots` | runs the benches behind the datasheet's plots (butterflies at sf, the write trip at fs with and without the assist, a read at ss) and redraws doc/*.png |

The project needs `signoff`, the sign-off command of this workplace, with
ngspice 45, Yosys with read_slang, Icarus Verilog 13 (`make logic`, `make model`), the sky130A kit under `$PDK_ROOT`, OpenROAD
with OpenROAD-flow-scripts under `$FLOW_HOME` (for `make flow`), and the
Python packages in requirements.txt.
The last line that `signoff run` prints decides: only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failed item stands on `signoff/pending`.

A whole-macro ngspice run holds about 3.3 GB, so `make test` runs as many at a
time as there are cores or 3.6 GB of available memory, whichever is fewer
(`JOBS`), and prints the CPU time of each bench at the end. The CI run of the
figures above, on a clean clone of commit 4f95308 with an empty HOME and nothing else running
(SIGNOFF PASS for both configurations), took 2423 s on 8
cores and 175.9 CPU-minutes in all (bash's `times` over everything `.ci/run`
started), inside the 200 CPU-minutes that CI may take. A second run on
1b1303d, which changes only documents, passed too in 2258 s and 184.7
CPU-minutes. Two more runs on commits that change only documents passed with
the same figures but over the 200 CPU-minutes that CI may take: dcf59a4 in
2441 s and 200.8 CPU-minutes (checkerboard 68.5, critical 57.5, pytest
32.5 s), b531ac9 in 2579 s and 214.2 CPU-minutes (checkerboard 74.1,
critical 58.3, pytest 36.2 s). Four runs of one set of decks here have
differed by up to 22%, so CI does not hold the budget on this machine as it
runs now, and the machine's speed drifts more than that:
the first CI run of the drawn block (153e851) took 251.7 CPU-minutes in
signoff's runs while its pytest step, which simulates nothing, took 47.9 s
against 29.7 to 37.5 s in the others. signoff's runs, by bench in CPU-minutes:

| bench | a792229 | 1d519e6 | 4f95308 (drawn column periphery) |
|---|---|---|---|
| checkerboard, with its 1.0 V stretch segments | 64.6 | 56.7 | 58.7 |
| critical | 60.0 | 45.6 | 48.5 |
| model | 16.1 | 14.8 | 14.2 |
| setup_hold | 14.0 | 13.3 | 10.2 |
| hold_colhalf | 29.4 | 11.4 | 10.2 |
| write_margin | 4.5 | 7.8 | 9.7 |
| rail_sag | | | 0.4 |
| power | 7.5 | 4.2 | 4.4 |
| read_access | 2.4 | 2.1 | 2.3 |
| standby | 1.7 | 1.5 | 1.6 |
| the faults on the circuits (the controller's fault and the logic bench run Icarus from the project's root, where the sampler does not look) | 8.8 | 13.0 | 5.6 |
| the tile, then the array block: DRC, LVS, extraction, array_write at three corners, two layout faults | 0.2 | 0.1 | 2.6 |
| all of signoff's runs | 209.1 | 170.6 | 168.4 |
| CI in all | 215.7 | 177.1 | 175.9 |

The controller's flow, pytest, synthesis, the drawing and the Icarus runs take the rest.
critical, checkerboard, setup_hold and array_write run a relative tolerance of
2e-3 with a truncation error factor of 15, hold_colhalf its butterflies on a
circuit of the lone cell and its column's writes at a 0.25 ns step limit, and
power the trapezoidal method; write_margin doubled its trials for the quiet
background, and the rail sag's row and the generator's fault run the write
margin's first trial alone (runs/simulator_settings.md).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; inibit_array and inibit_macro hold instances only and are written by tools/gen_levels.py |
| rtl/, syn/, mk/ | the controller in SystemVerilog with models of its two hand-written cells, the real-number model of the macro, the controller's Yosys script and its make rules |
| flow/ | the controller's OpenROAD flow: script, ORFS configuration, constraints and step hooks |
| benches/ | plain ngspice decks, one a figure of the specification; benches/model/ holds the stage decks, the whole-macro read and the Icarus testbench of the model bench |
| layout/ | the gdstk scripts that draw the leaves (pair.py, dvdd.py, wdrv.py, cwldrv.py, tsb.py) and place them into the array block (array_block.py) in build/gds/, over the shared primitives of draw.py |
| tools/ | measurement code (noise margin, write trip, access time, state check), the stimulus generator, the model bench (model_bench.py, results in runs/model_tacc.md), the logic bench's runner, the writer of hold_colhalf's lone-cell circuit (lone_cell.py) and the report tables of make assist, make recovery and CI's CPU time |
| tests/ | pytest tests; tests/logic holds the Icarus benches, tests/cases inputs the project writes itself, tests/faults the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review and design failures |
