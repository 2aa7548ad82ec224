# inibit datasheet

inibit is a 64-word by 4-bit single-port SRAM macro in SKY130 (sky130A, logic
design rules, no SRAM special devices). A word is written or read on the rising
edge of CLK. The columns are interleaved four ways, so the bits of one word sit
in columns 4b + w, and no half-selected cell is disturbed by a write.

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

While CLK is low, latches in the controller take CEN, WEN, A and D, and the
row and column addresses are predecoded. The latches open only after both
windows have closed, so a new address cannot reach a driver while the previous
access is still open. At CLK rise the latches close and the window gate opens
the read window (RDEN) or the write window (WREN) for the high phase.

- Read: the selected row's RWL and RWLB open the transmission gates of its 16
  cells, each of which drives its own read bitline to the rail. The tristate
  buffer of the selected word column drives the data line of each bit, and Q
  follows it. No bitline is precharged.
- Write: WWL of the row and CWL of the column open the series write path of
  the four cells of the word only. The write drivers hold WBL = D and WBLB = !D
  whenever the pair's column wordlines are low. The differential-VDD generator
  of each written column lowers the supply of the pull-up that the write must
  overcome.

Timing rules:

| rule | value | source |
|---|---|---|
| clock period, low and high phase | 40 ns, 20 ns each | specification |
| input setup to CLK rise (A, D, CEN, WEN) | 10 ns | setup_hold bench, inputs valid only from 10 ns before to 2 ns after the rise |
| input hold after CLK rise | 2 ns | the same bench |
| CEN after RSTN release | high through the first CLK rise after release | controller design |

```
 CLK   ____/~~~~~~~~~\_________/~~~~~~~~~\_____
 A,D   ==X=====valid=====X==========
            |<- 10 ns ->|<2>|
 RDEN  _____/~~~~~~~~~\_________ (read window, high phase only)
 Q     ===========X==== data ================
            |<t_acc>|
```

## Figures

All figures are from the schematic netlists with estimated wire loads, in the
`signoff run` of CI on 2026-12-24 (the run that the README's table names).

| figure | value | condition | limit |
|---|---|---|---|
| read access, CLK rise to Q | 8.54 ns (read of 1; read of 0 faster) | ss, 1.1 V, 0 C, far word (15, 3) | at most 10 ns |
| write margin, low write bitline level | 305 mV at 0 C, 389 mV at 70 C | sf, 1.1 V | at least 120 mV |
| rail sag of a write | 101 mV at 0 C, 103 mV at 70 C | sf, 1.1 V | none (100 to 250 mV aimed) |
| column-half-selected hold margin | 231 mV as mean - 3 sigma over 50 samples (mean 303 mV, sigma 24 mV) | fs, 1.1 V, 70 C | at least 100 mV |
| critical row and column | 0 wrong reads, 0 flips | every corner, setup 10 ns, hold 2 ns | 0 |
| checkerboard and inverse | 0 errors | tt, 1.2 V, 27 C | 0 |
| standby leakage of VDDA | 0.97 nA a bit (worst pattern: all 1) | ff, 1.3 V, 70 C | at most 2 nA |
| standby current, VDD and VDDA | 1.58 uA | ff, 1.3 V, 70 C | none |
| power, random reads and writes | 17.7 uW | tt, 1.2 V, 27 C, 25 MHz | at most 70 uW |
| checkerboard at 1.0 V (stretch) | 144 to 176 errors a segment, unmet | ss, 1.0 V, 0 C | 0 |
| write margin at 0.9 V (stretch) | 181 mV | tt, 0.9 V, 27 C | at least 60 mV |

The 1.0 V figure above predates the hand-written input latches. The kit
latches, whose pull-ups are high-Vt devices, let rising inputs reach the
predecoders up to 9 ns after CLK rise at that corner (doc/failures.md). Runs
of `signoff sim` at ss and 0 C with the hand-written latches give:

| figure | 1.1 V | 1.0 V |
|---|---|---|
| CLK fall to the last latch or predecoder output, checkerboard writes | 6.0 ns | 12.5 ns |
| setup_hold bench, setup 10 ns and hold 2 ns | 0 errors | 0 errors |
| shortest setup tried that setup_hold passes (hold 2 ns) | 0.5 ns | 4 ns (3 ns fails) |
| checkerboard, all four segments | not run | 0 errors |

Both setup figures are counted at the PWL sources, ahead of the testbench's
kit buffers. At 1.0 V those buffers delay CLK rise by 2.9 ns, a rising data
edge by 1.0 ns and a falling one by 3.3 ns, so the setup seen at the macro's
pins differs from the figure by up to 2 ns.

The hand-written latches use standard-Vt pMOS, which leak more than the kit's
high-Vt ones. The standby bench at ff, 1.3 V, 70 C (`signoff sim`, after the
change) gives 1.73 uA from VDD and VDDA together, against 1.58 uA in the table,
while VDDA stays at 0.97 nA a bit.

No block is drawn yet, so no figure is extracted and the cell area is not
known until the tile is drawn.

## Mismatch

`make mc CORNER=fs` ran 200 fixed-seed mismatch samples of the margin benches at
fs, 1.1 V, 70 C (runs/mc_fs.md and runs/mc_fs.log, 2026-12-24, schematic):

| figure | samples | spread |
|---|---|---|
| column-half-selected hold margin | 200 | 241 to 394 mV, mean - 3 sigma 221 mV, no upset |
| write margin, low write bitline level | 200 | 101 to 271 mV, sigma 28 mV |
| rail sag of a write | 200 | 82 to 139 mV |
| hold margin, unselected cell | 200 | 319 to 455 mV |
| hold margin, row-half-selected cell | 200 | 332 to 461 mV |

The specification holds the write margin at sf without mismatch. With mismatch
at fs the lowest of 200 samples (101 mV) lies under that row's 120 mV, so the
write margin has less room than its corner figure suggests; sf with mismatch
was not run.
