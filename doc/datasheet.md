# inibit datasheet

inibit is a 64-word by 4-bit single-port SRAM macro in SKY130 (sky130A, logic
design rules, no SRAM special devices). A word is written or read on the rising
edge of CLK. The columns are interleaved four ways, so the bits of one word sit
in columns 4b + w, and no half-selected cell is disturbed by a write.

The cell is a single-ended 10T cell. Its core is a cross-coupled pair whose
pull-ups take their supply from two virtual rails of the column (VDDM1 on the Q
side, VDDM2 on the QB side). A write goes through a series pair: the row write
access device (WAL, WAR), shared by the two cells of a pair and gated by WWL,
and the column access device of each cell (AXL, AXR), gated by CWL. A read goes
through an inverter and a transmission gate onto the column's read bitline. The
differential-VDD generator of each column lowers only the rail of the pull-up
that a write must overcome.

## Block diagram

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

## Pins

| pin | direction | function |
|---|---|---|
| CLK | input | clock, 25 MHz, 50% duty; the rising edge starts an access |
| CEN | input | chip enable, active low |
| WEN | input | write enable, active low (0 writes, 1 reads) |
| A0 to A5 | input | word address; A5 to A2 select the row, A1 and A0 the word column |
| D0 to D3 | input | write data |
| Q0 to Q3 | output | read data, valid t_acc after CLK rise of a read and held until the next read; 0 after reset |
| RSTN | input | asynchronous reset, active low: both windows closed, Q = 0 |
| VDD | supply | periphery and controller, 1.1 to 1.3 V |
| VDDA | supply | array rails and read ports; tied to VDD in use, brought out so that array leakage can be measured |
| VSS | ground | |

## Operation

While CLK is low, the input latches take CEN, WEN, A and D, and the row and
column addresses are predecoded. The latches open only after both windows have
closed, so a new address cannot reach a driver while the previous access is
still open. At CLK rise the latches close and the window gate opens the read
window (RDEN) or the write window (WREN) for the high phase.

- Read: the selected row's RWL and RWLB open the transmission gates of its 16
  cells, each of which drives its own read bitline to the rail. The tristate
  buffer of the selected word column drives the data line of each bit, and Q
  follows it. No bitline is precharged.
- Write: WWL of the row and CWL of the column open the series write path of
  the four cells of the word only. The write drivers hold WBL = D and WBLB = !D
  whenever the pair's column wordlines are low. The differential-VDD generator
  of each written column lowers the supply of the pull-up that the write must
  overcome.

The input latches and their enable are hand-written standard-Vt cells. The
kit's latches, whose pull-ups are high-Vt devices, missed the low phase at
1.0 V (doc/failures.md).

## Timing

| rule | value | source |
|---|---|---|
| clock period, low and high phase | 40 ns, 20 ns each | specification |
| input setup to CLK rise (A, D, CEN, WEN) | 10 ns | setup_hold bench at every corner, inputs valid only from 10 ns before to 2 ns after the rise and inverted outside |
| input hold after CLK rise | 2 ns | the same bench |
| read access, CLK rise to Q | 7.33 ns at ss, 1.1 V, 0 C, after a read of the other value (at most 10 ns); every corner under Figures | read_access and model benches in the CI run on 276c3d2 |
| Q after a read | held until the next read; writes and deselected cycles leave it | dout keeper |
| CEN around RSTN release | high from the release through the first CLK rise after it | controller design |

A read. A, CEN = 0 and WEN = 1 are set up 10 ns before CLK rise and held
2 ns after it. The read window RDEN follows CLK high, and Q takes the word's
value t_acc after the rise. Q then holds until the next read.

```
           |<------------- 40 ns ------------->|
 CLK   ____/~~~~~~~~~~~~~~~~\__________________/~~~~~~~~
 A     ==X=======ADDR=======X======================X====
 CEN   ~~\______________________________________________
 WEN   ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
         |<-- 10 ns -->|<2>|
 RDEN  ________________/~~~~~~~~~~~~~~~~\_______________
 Q     ========old=========X=====new (held)==============
                       |<t_acc>|
```

A write. A, D, CEN = 0 and WEN = 0 are set up and held as for a read. The
write window WREN follows CLK high, and the cell is written while WWL and CWL
are both high. Q does not change.

```
 CLK   ____/~~~~~~~~~~~~~~~~\__________________/~~~~~~~~
 A, D  ==X=====ADDR, DATA===X======================X====
 CEN   ~~\______________________________________________
 WEN   ~~\______________________________________________
 WREN  ________________/~~~~~~~~~~~~~~~~\_______________
 Q     ========old (unchanged)===========================
```

Reset. RSTN is asynchronous. While it is low both windows stay closed and Q
is 0. After its release the flags stay 0 until the first CLK fall, so the
first access is taken at the first CLK rise that follows a fall. In the
diagram RSTN is released while CLK is low, so the first rise is ignored. CEN
must be high from the release through the first CLK rise.

```
 RSTN  ~~~\____________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~
 CLK   __/~~~~\____/~~~~~~~\________/~~~~~~~~\________/~~~~~~~~\___
 CEN   ~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\________________________
 Q     ~~~\________________________________________X===read data===
                         first rise      armed      first access
                         (ignored)       at fall    at this rise
```

The input path leaves room in the low phase. At ss, 0 C the last latch or
predecoder output settles 6.0 ns after CLK fall at 1.1 V, which leaves 13.8 ns
of the 20 ns low phase, and 12.5 ns after it at 1.0 V (short checkerboard
deck, `signoff sim` at ss). The 10 ns setup is the time the setup_hold bench
holds. Shorter setups still wrote and read correctly in that bench, but the
windows then open later after CLK rise (1.47 ns at 10 ns setup, 3.84 ns at
0.5 ns, ss, 1.1 V, 0 C), which adds to the read access time, so they are not
given as setup times.

## Controller

The controller holds the twelve input latches, their enable, the reset flop
and the two flag gates. `make flow` places and routes it through the kit's
stock OpenROAD flow (sky130hd) as the netlist that the transistor benches
simulate, which is Yosys's own mapping with the hand-written cells in it. Those
cells enter the flow as macros. Their LEF abstracts sit on the kit's site grid,
and their Liberty views come from ngspice runs of their SPICE at the two kit
corners the flow times (tools/characterise.py), with the latches as latches.
Their layout is not drawn, so the flow's GDS holds them as empty cells.

The kit's Liberty stops at 1.28 V, so the flow's slack does not time the
controller at 1.1 V. The transistor benches do. setup_hold simulates the routed
netlist at every corner, and at ss, 1.0 V, 0 C.

| figure | value | condition | limit |
|---|---|---|---|
| worst setup slack | 2.74 ns | ss, 1.28 V, -40 C Liberty, 5% derate (6.63 ns at ff, 1.95 V, -40 C) | at least 0 |
| worst hold slack | 0.20 ns | ff, 1.95 V, -40 C Liberty, 5% derate (1.92 ns at ss, 1.28 V, -40 C) | at least 0 |
| violations after detailed routing | 0 | routing and antenna | 0 |
| setup 10 ns, hold 2 ns on the routed netlist | 0 errors | every corner, the seven crossings, and ss at 1.0 V, 0 C | 0 |

The routed controller is 22.08 x 24.48 um (540.5 um2), with 250.2 um2 of cells
and taps in a core of 19.32 x 19.04 um (68% used) and a met4 and met5 grid of
its own (flow/pdn.tcl). The flow figures come from `make flow` on commit
f7f844b and the setup_hold figures from `signoff sim` at each corner on its
routed netlist (runs/flow.md) and from `make crossings` (runs/crossings.md).
Below the supply range, at sf, 1.0 V, 0 C, the routed netlist gives 16 errors,
the same as the synthesised one, which has the same cells. No row runs there,
and the cause is the flags' high-Vt pull-ups (doc/failures.md).

The latch enable takes CLK straight from the pin, as the hold time needs. That
leaves the reset flop alone on CLK, and the tree builder inserts no buffer for a
single sink.

## Skew corners

In the kit's model files fs is the slow-nMOS, fast-pMOS corner and sf the
fast-nMOS, slow-pMOS one (nfet_01v8 drive -25% and pfet_01v8 +34% against tt
at fs). A write against the pull-up is hardest at fs, and the hold of a
half-selected cell on a weak pull-up at sf. Every skew row runs at both.

## Figures

From the `signoff run` of CI (`.ci/run` on a clean clone of commit 4f95308,
2026-12-25, SIGNOFF PASS), on the drawn array leaves. Every transistor bench
simulates the extracted pair, generator, write driver, column wordline driver
and tristate buffer, with the row and output periphery as schematic with
estimated wire loads, which is why signoff marks its figures "on the
schematic". doc/figures.md lists every figure of that run by row and corner,
with what it was simulated on.

| figure | value | condition | limit | simulated on |
|---|---|---|---|---|
| read access, CLK rise to Q | 7.31 ns | ss, 1.1 V, 0 C, far word (15, 3) | at most 10 ns | transistors |
| read access of the model | 7.34 ns | ss, 1.1 V, 0 C | at most 10 ns (project row) | model |
| model against transistors, read access | 1.62, 1.09, 1.42, 1.67 and 1.27 % | tt, ss, ff, sf, fs | at most 15 % | model and transistors |
| write margin, low write bitline level, worse of the loaded and the quiet column | 213 mV at 0 C, 238 mV at 70 C | fs (slow nMOS, fast pMOS), 1.1 V | at least 120 mV | transistors |
| write margin | 232 mV at 0 C, 376 mV at 70 C | sf (fast nMOS, slow pMOS), 1.1 V | at least 120 mV | transistors |
| rail sag of a write | 101.9 to 116.5 mV | sf and fs, 1.1 V, 0 and 70 C | 100 to 250 mV (project row) | transistors |
| column-half-selected hold margin, mean - 3 sigma over 50 samples | 201 mV at sf, 279 mV at fs | 1.1 V, 70 C | at least 100 mV | transistors |
| critical row and column | 0 wrong reads, 0 flips | every corner, two segments each | 0 | transistors |
| setup 10 ns, hold 2 ns, routed controller | 0 errors | every corner, and ss at 1.0 V, 0 C | 0 (project rows) | transistors |
| checkerboard and inverse | 0 errors | tt, 1.2 V, 27 C | 0 | transistors |
| write of 1111 and 0000 into the far word of the extracted array block, every other cell checked | 0 wrong cells | tt, ss, ff | 0 (signoff/array.toml) | transistors, extracted block |
| standby leakage of VDDA | 0.92 nA a bit | ff, 1.3 V, 70 C | at most 2 nA | transistors |
| power, random reads and writes | 26.4 uW | tt, 1.2 V, 27 C, 25 MHz, 24 random reads and writes into an array that starts at all 1s (11 of the 12 reads return 1111) | at most 70 uW | transistors |
| logic bench and reset test | 0 failures | Icarus, RTL and mapped controller | 0 | logic |
| controller flow | setup slack 2.74 ns, hold slack 0.20 ns, 0 violations | kit Liberty, ss 1.28 V and ff 1.95 V, -40 C, 5% derate | at least 0, at least 0, 0 | routed controller |
| checkerboard at 1.0 V (stretch) | 0 errors in all four segments | ss, 1.0 V, 0 C | 0 | transistors |
| write margin at 0.9 V (stretch) | 72 mV | tt, 0.9 V, 27 C | at least 60 mV | transistors |

Reads of random data swing the read bitlines, the data lines and Q, which the
power run hardly does, so random data draws more power than its figure.

Against the same run with the column periphery as schematic (commit 276c3d2),
the write margin at sf fell by 6 to 9 mV, the lowest rail sag by 2.6 mV (fs,
0 C), and power rose from 24.5 to 26.4 uW. Read access at ss went from 7.33 to
7.31 ns: the buffer's 2 fF RBL estimate is gone, and the macro level now
gives each data line the 3.7 fF of wire that the extracted block measures in
place of the buffer's 16 fF estimate. RBL's own wire between the rows and the
buffer, 3.5 fF on the block, is in no leaf, so these benches leave it out
(doc/design_review.rst, A1).

The read access at every corner comes from the model bench of the same run,
which measures each stage of the read path and reads the far word on the
whole macro after a read of the other value (runs/model_tacc.md has the
stages from an earlier run):

| corner | transistors, read of 1 | transistors, read of 0 | model, slower read | error |
|---|---|---|---|---|
| tt, 1.2 V, 27 C | 2.95 ns | 3.34 ns | 3.31 ns | 1.62 % |
| ss, 1.1 V, 0 C | 7.14 ns | 7.31 ns | 7.34 ns | 1.09 % |
| ff, 1.3 V, 70 C | 1.68 ns | 2.12 ns | 2.09 ns | 1.42 % |
| sf, 1.1 V, 70 C | 4.03 ns | 3.98 ns | 4.03 ns | 1.67 % |
| fs, 1.1 V, 70 C | 3.33 ns | 4.72 ns | 4.78 ns | 1.27 % |

The 1.0 V checkerboard passes since the read path was made faster for the
read access at ss (doc/failures.md).

## Plots

`make plots` runs the three benches behind these plots and draws them with
tools/plot_datasheet.py. The ones below were made on commit 0ab8819 (the dense pair, extracted,
with the periphery as schematic), and their captions take the figures of that run. They were not
redrawn on the drawn column periphery; the figures above give that run's values.

![Butterflies of a column-half-selected cell on the sagged rail, sf](butterfly.png)

The column-half-selected cell (CWL on, WWL off) at sf, 1.1 V, 70 C, its worst
corner, with one of its rails at the sag that a real write of the column
leaves (hold_colhalf, nominal sample, sag 114.6 mV). The largest squares in the lobes give
its hold margin, 294.0 mV.

![Write trip of the selected cell with and without the assist, fs](write_trip.png)

The selected cell at fs, 1.1 V, 0 C, its worst write corner without mismatch: the written node
at the end of the window against the level of the low write bitline, with the
assist over the loaded column (X and XB opposite to their cells), with the assist over
the quiet column (each equal to its cell), and with the switches held on over the loaded
column (write_margin with assist = 1 and 0). The highest level that still writes is the
write margin: 244.9, 212.7 and 206.3 mV for the worse value, so the quiet column sets the
row's figure.

![Reads of 1111 and 0000 at the far word, ss](read.png)

Reads of 1111 and then 0000 at the far word (15, 3) at ss, 1.1 V, 0 C, each
after a read of the other value (read_access). Q follows 7.33 ns and 7.23 ns
after CLK rise.

## Write margin and the assist

The write margin is the highest level of the low write bitline at which the
selected cell still writes inside the real window, the worse of writing 0 and
writing 1. The bench bisects it over two backgrounds of the column: the loaded
one, where the X and XB nodes of the 15 half-selected rows start opposite to
their cells, and the quiet one, where each starts equal to its cell. The table
gives it with the assist and with the generator's switches held on (the bench's
`assist = 0`, which ties the generators' CWL inputs to ground), on the extracted
core without mismatch. It is runs/assist.md, written by `make assist` on commit
5e4a9b7. Figures are writing 0 / writing 1 in mV, and the rail sag of a write
at full swing over the loaded background in mV.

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

Nearly all of the sag is charge that the half-selected Q and QB nodes share
with their X and XB nodes when CWL rises, and that their pull-ups then draw
from the rail. Started from the quiet background, the column sags 0.78 mV at
fs, 1.1 V, 0 C instead of 104.6 mV (doc/failures.md). The switch-off therefore
lowers the rail only as far as that charge pulls it, and the quiet column,
where the rail hardly drops, sets the write margin at fs. Over both backgrounds the
assist is worth 1.06 times at fs, 0 C and 1.15 times at fs, 70 C at 1.1 V, and
between 0.99 and 1.00 times at the other corners, against the 1.53 times that
the cell's paper reports at 1.0 V. Over the loaded background alone it is
worth 1.19 and 1.30 times at fs. The generator was not resized for a deeper
drop, because a drop that needs shared charge cannot help a quiet column, and
at sf, 0 C the margin is the same with and without the assist (238.5 mV). At 0.9 V and 0 C no level writes at ss or sf, with or
without the assist, and the rail moves by under 1 mV there; the cause was not
traced. 0.9 V lies outside the supply range, and the specification's 0.9 V row
is at tt, 27 C.

The sag's row is judged without mismatch. Its lowest sample under mismatch was
89.3 mV over 200 samples at fs, 1.1 V, 0 C (104.6 mV nominal) and 103.9 mV over
100 samples at sf, 0 C (105.7 mV nominal), in the runs of the Mismatch section.

After the window the dropped rail returns to VDDA through its switch, and the
column-half-selected cells follow it through their pull-ups. At the slowest
crossing, sf, 1.1 V, 0 C, the held cells are back above 90% of VDDA 5.22 ns
after the window closes (the rail after 3.60 ns), which allows a cycle of
10.8 ns against the 40 ns of 25 MHz. At that crossing the whole macro wrote
two words of one word column in consecutive cycles, each over a column of the
opposite value, and read them back with 0 errors and no flips; the held cell
read 1.100 V and 1.099 V when the second window opened (runs/recovery.md,
made by `make recovery`). On the old pair the same recovery took 8.97 ns.

## Mismatch

The mismatch runs sample the kit's device mismatch with fixed seeds on the
extracted dense pair and generator, with the column access at 0.5 um, through
the sampled rows of runs/mc.toml: `make mc CORNER=fs SAMPLES=200` (runs/mc_fs.md)
and `make mc CORNER=sf SAMPLES=100` (runs/mc_sf.md). The write margin's aim for
mismatch is a mean - 3 sigma of at least 120 mV at 1.1 V, 0 and 70 C.

| figure | fs (slow nMOS, fast pMOS), 200 samples | sf (fast nMOS, slow pMOS), 100 samples |
|---|---|---|
| write margin at 0 C: mean, sigma | 236.7 mV, 24.2 mV | 226.1 mV, 29.0 mV |
| write margin at 0 C: mean - 3 sigma, lowest sample | 164.0 mV, 174.0 mV | 138.9 mV, 133.2 mV |
| write margin at 70 C: mean - 3 sigma, lowest sample | 193.5 mV, 204.1 mV | 330.4 mV, 337.3 mV |
| column-half hold at 70 C: mean - 3 sigma, lowest sample | 282.9 mV, 286.4 mV | 200.9 mV, 214.5 mV |
| unselected hold: mean - 3 sigma, lowest sample | 395.1 mV, 380.2 mV | 251.1 mV, 267.6 mV |
| row-half-selected hold: mean - 3 sigma, lowest sample | 396.4 mV, 391.5 mV | 260.8 mV, 272.8 mV |
| flips and failed writes in the hold runs | 0, 0 | 0, 0 |

The worst corner of the write margin under mismatch is sf at 0 C, with
mean - 3 sigma 138.9 mV and a lowest sample of 133.2 mV; at fs, 0 C it is
164.0 mV and 174.0 mV. Before the column access was widened, 50 samples on
the old pair gave 119.5 mV and 137.5 mV at fs, 0 C (doc/failures.md). The sag varied from 89.3 to 117.8 mV across the
samples at fs, 0 C; its row is judged without mismatch.

These runs were made on commits d49736b and a9be830, before the write margin
took the quiet background too, so their write margins are over the loaded
background alone. Without mismatch the quiet background lowers the worst
margin from 244.9 to 212.7 mV at fs, 0 C and from 240.6 to 238.5 mV at sf, 0 C.
Over both backgrounds, 50 samples at 0 C on commit 276c3d2 (runs/mc_write_quiet.md)
give:

| figure | fs, 1.1 V, 0 C | sf, 1.1 V, 0 C |
|---|---|---|
| write margin, worse of both backgrounds: mean, sigma | 200.3 mV, 22.4 mV | 221.9 mV, 28.1 mV |
| mean - 3 sigma, lowest sample | 133.2 mV, 161.1 mV | 137.7 mV, 148.2 mV |
| the same 50 samples over the loaded background alone | 164.6 mV, 189.1 mV | 141.5 mV, 150.4 mV |

The aim of 120 mV is met at both, and the worst corner under mismatch is now
fs at 0 C. The quiet background is the worse one in 50 of 50 samples at fs and
49 of 50 at sf. The 70 C points and the hold margins were not rerun.

## Floorplan

The array and its column periphery are drawn as one block. The rest of the
macro is not drawn yet, so the sketch places it as planned, with the signal
pins on the lower edge and VDD, VDDA and VSS on rings.

```
        +-------------+----------------------------------------+
        |             |  16 rows x 8 inibit_pair               |
        |  predec x3  |  (16 x 16 cells, 82.40 x 53.84 um)     |
        |  rowdrv x16 |  RWL, RWLB, WWL run along the rows     |
        |             |  RBL, VDDM1, VDDM2, CWL up the columns |
        |             +----------------------------------------+
        |             |  inibit_dvdd x16        7.470 um       |
        |             |  inibit_wdrv x8         3.215 um       |
        |             |  inibit_cwldrv x16      2.485 um       |
        |             |  inibit_tsb x16         6.250 um       |
        +-------------+----------------------------------------+
        |  ctrl       |  dout x4                               |
        |  wingate    |                                        |
        +-------------+----------------------------------------+
          CLK RSTN CEN WEN A0..A5        D0..D3        Q0..Q3
```

## Layout and area

Each drawn block is a short gdstk script over one module of shared
primitives (layout/draw.py: contacts, vias and a strip of devices on one
diffusion): layout/pair.py, dvdd.py, wdrv.py, cwldrv.py and tsb.py for the
leaves, and layout/array_block.py, which places them into inibit_array.
`make array-gds` writes the GDS into build/gds, and `make array` checks it
with `signoff run signoff/array.toml`: DRC in Magic and KLayout, LVS in
netgen and capacitance extraction of every leaf and of the block, and a write
of 1111 and 0000 into the far word of the extracted block at tt, ss and ff
with every other cell checked for flips. Every bench of signoff/inibit.toml
simulates the extracted leaves, with the levels above them (the array and
the macro) as the netlists of cells/.

The pair holds both cells and their shared write access in one n row and one
p row, every gate vertical, the right cell the mirror image of the left. The
substrate tap is butted between the read port's and the core's n strips, and
the n-well tap sits in the p row. Rows of pairs alternate in y and share their
VSS and VDDA rails. The columns (RBL, CWL, VDDM1, VDDM2, WBL, WBLB) run on
met2 and the row lines (WWL, RWL, RWLB) on met3.

Under the rows each column has its generator, its column wordline driver and
its tristate buffer, and each pair of columns its write driver, all at the
column or pair pitch, so they abut the columns and each other. Odd columns
are mirror images, as in the pair. CWL rises from its driver through the
write driver, which takes both CWLs of its pair for its latch enable, and the
generator into the rows, where a met3 strap over the generator joins its two
met2 pieces. WBL and WBLB rise from the write driver into the generator and
the rows. RBL runs down over the generator and both drivers to the buffer on
a met2 line that the block script draws on a track every leaf keeps free.
The leaves use met2 at most over the foot, and the block runs its buses
across them on met3 and drops a via2 onto each leaf's landing: DQ0 to DQ3
over the write drivers, WREN over the column wordline drivers, SEL0 to SEL3,
RDEN and each bit's DL over the buffers. SEL passes from the buffer into the
column wordline driver across their shared edge. VDD, VDDA and VSS reach
met2 spines at the block's right edge, where every rail ends on a via.

![The array's bottom-left corner: two pairs of columns, their foot and four rows (make array-png)](array_corner.png)

![The pair as drawn by layout/pair.py](pair.png)

| cell | box (um) | area (um2) | per bit (um2) |
|---|---|---|---|
| inibit_pair (two cells and the shared write access) | 10.30 x 3.365 | 34.66 | 17.3 |
| inibit_dvdd (one column's generator) | 5.15 x 7.47 | 38.47 | |
| inibit_wdrv (one pair's write driver) | 10.30 x 3.215 | 33.11 | |
| inibit_cwldrv (one column's CWL driver) | 5.15 x 2.485 | 12.80 | |
| inibit_tsb (one column's tristate buffer) | 5.15 x 6.25 | 32.19 | |
| rows of inibit_array (16 x 8 pairs) | 82.40 x 53.84 | 4,436.4 | 17.3 |
| inibit_array (rows, column periphery and supply spines) | 85.50 x 73.26 | 6,263.7 | 24.5 |

The boxes are those of the drawn cells, the `CELL.area_um2` figures of
`signoff run signoff/array.toml`, and the rows' box is 128 times the pair's,
since the pairs abut. The column periphery is 19.42 um high, 27% of the
block's height, and the spines add 3.10 um to its width. The pair is within
the 40 um2 (20 um2 a bit) allowed for it, and 44% over the 24 um2 (12 um2 a
bit) first aimed at. The kit's D flip-flop is 20.0 um2.

The rest of the macro is not drawn. The estimate below takes the array block
as drawn and the controller's routed die, and sizes the remaining periphery
(row drivers, predecoders, window gate and data outputs) from its device
count at the drawn column periphery's density, so it is marked as estimated.

| part | how | area (um2) |
|---|---|---|
| array block | drawn, 85.50 x 73.26 um | 6,264 |
| controller | routed die, 22.08 x 24.48 um (runs/flow.md) | 541 |
| row and output periphery (estimated) | the 392 devices of rowdrv, predec, wingate and dout at the drawn column periphery's 2.13 um2 a device (752 devices in 82.40 x 19.42 um), and 30% for wiring | 1,084 |
| macro (estimated) | | about 7,900 (31 um2 a bit) |

## Using the model and the SPICE views

The behavioural view is rtl/inibit_model.sv, a real-number SystemVerilog
model built around the controller's own RTL (rtl/inibit_ctrl.sv and the
models of the two hand-written cells). It stores 64 words of 4 bits, follows
the pin table and the timing rules above, and delays each read by the sum of
the read path's stages. Each stage is a real parameter in ns.

| parameter | stage |
|---|---|
| T_WINDOW | CLK pin to RDEN at the window gate, with the RDEN wire |
| T_RDEN | RDEN distribution (0 here, since it is inside T_WINDOW) |
| T_ROW | row driver, RDEN to RWLB |
| T_CELL0, T_CELL1 | selected cell onto RBL, reading 0 and 1 |
| T_TSB0, T_TSB1 | tristate buffer onto the data line |
| T_OUT0, T_OUT1 | output stage, data line to Q |
| T_SETUP, T_HOLD, T_PHASE | the setup, hold and shortest clock phase that the checks apply |

The defaults are the plan's budget. For a corner, take the stage delays that
the model bench prints in its run (runs/model_tacc.md gives them at every
corner) and pass them to the instance, for example
`inibit_model #(.T_WINDOW(1.163), .T_ROW(0.521), .T_CELL1(4.158), ...) memory (...)`,
or to a testbench's own parameters with Icarus's `-P`, as
benches/model/model_read_tb.sv does. Compile the model with rtl/inibit_ctrl.sv,
rtl/inibit_inlatch.sv and rtl/inibit_latchen.sv (`iverilog -g2012`).

Broken rules (setup, hold, an unknown input at an access, RSTN released with
CEN low, a short clock phase) print an error and count in the model's
`errors`, so a testbench can fail on them. `make logic` runs the project's own
benches around it, and `make model` runs a million random cycles through it
(runs/model_soak.md).

The transistor view is cells/inibit_macro.spice, a subcircuit with the ports

    inibit_macro CLK RSTN CEN WEN A0 A1 A2 A3 A4 A5 D0 D1 D2 D3 Q0 Q1 Q2 Q3 VDD VDDA VSS

It includes the hand-written blocks of cells/ and needs the controller's
netlist, build/inibit_ctrl.spice (`make build` maps rtl/inibit_ctrl.sv onto
the kit's cells with Yosys), and the sky130A device models. A deck runs it as
the benches do: `.include` both files, drive the inputs through real buffers
and start every cell from an `.ic` (benches/macro_harness.inc is an example).
The drawn leaves (pair, generator, write driver, column wordline driver and
tristate buffer) and the array block are in build/gds after `make array-gds`,
and `signoff extract signoff/array.toml CELL` writes a cell's extracted
netlist to build/extracted/. Each bench of signoff/inibit.toml simulates the
extracted leaves in place of their schematics, under the array and macro
levels of cells/. The block's own extraction carries the wires between the
leaves too (RBL over the foot, the buses along it), which the leaf netlists
leave out (doc/design_review.rst, A1).
