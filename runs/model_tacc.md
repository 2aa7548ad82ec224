# Model read access against the transistors

The real-number model (rtl/inibit_model.sv) delays a read by the sum of its
stage parameters. The command bench `model` (tools/model_bench.py) measures
those stages at the corner that signoff gives, runs the model in Icarus with
them, and reads the same word on the whole macro in ngspice. Every deck takes
signoff's header and netlist, so the pair and the generator are extracted and
the periphery is schematic, as in the other benches.

## Stage decks

Each stage is measured at vdd/2 on its input and its output, in its own deck
under benches/model/. A kit buffer drives the stage before the measured one,
so the measured stage sees the edge of its real driver and load.

| deck | driven by | stage measured | load | parameters |
|---|---|---|---|---|
| window.sp | buf_2 on CLK, the controller as the rest of the CLK load | window gate, CLK to RDEN, then the far row driver, RDEN to RWLB15 | 16 row drivers, 16 tristate buffers, the controller's RDENF, row 15's 8 pairs | T_WINDOW, T_ROW |
| cell.sp | buf_2 on RDEN into the far row driver | cell (15, 15), RWLB15 to RBL15 | row 15's 8 pairs, the 16 pairs of columns 14 and 15, both columns' tristate buffers | T_CELL0, T_CELL1 |
| tsb.sp | buf_2 on RWL15 and RWLB15, so cell (15, 15) drives RBL15 | tristate buffer 15, RBL15 to DL3 | the bit's other three buffers, dout, a buf_2 input and 10 fF on Q | T_TSB0, T_TSB1 |
| dout.sp | buf_2 on RBL into tristate buffer 15 | dout, DL3 to Q3 | the other three buffers on DL3, a buf_2 input and 10 fF on Q | T_OUT0, T_OUT1 |

Notes:
- RWLB falls one stage before RWL rises and opens the read port's pMOS first, so the row stage ends at RWLB and the cell stage starts there. The cell deck keeps the row driver in front of the cell to keep that skew.
- RDEN is one node in the schematic, with its wire estimate inside the window gate. The far row driver's input switches with the gate's output, so T_RDEN is passed to the model as 0 and the distribution is inside T_WINDOW.
- The cell and tristate decks hold two copies of the column, one reading 1 and one reading 0, with the bitline starting at the other rail.
- The step limit is 50 ps. Against 20 ps at tt it moved every measure by at most 1.3 ps (scratch runs of the rendered decks, not committed).

## Model and transistor reads

The testbench benches/model/model_read_tb.sv writes 1111 to the far word
(15, 3), reads it, writes 0000 and reads it, at 25 MHz with the inputs 10 ns
after each rise. It prints the time from CLK rise to the change of Q for each
read, and stops with an error if Q is wrong or does not change.

benches/model/macro_read.sp runs the whole macro on the stimulus
tests/cases/model_read.inc (written by tools/stimulus.py). It reads the far word
once before the measured reads, so that RBL15 sits at 0 when 1111 is read and
at vdd when 0000 is read. This matters. With `uic` every read port conducts for
the first nanoseconds, and RBL15 is left at 0.53 V at ss, so a first read of
1 swings only half the bitline. The access time is measured by
tools/access_time.py from CLK at the macro pin to the last Q crossing, and
tools/check_states.py checks every cell every cycle.

`tacc_err_pct` is the larger of the two reads' errors, |model - transistor| /
transistor. The bench also prints the transistors' own stage delays, taken
at the same nodes (RDEN, RWLB15, RBL15, DL3, Q3).

## Results

Runs of `signoff sim signoff/inibit.toml model --corner C` on commit b72a8c3
with rtl/inibit_model.sv of commit c7a547c of the model's branch copied in.
Delays in ns, deck value over transistor value.

| corner | T_WINDOW | T_ROW | T_CELL0 | T_CELL1 | T_TSB0 | T_TSB1 | T_OUT0 | T_OUT1 | model | transistors | error |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.526 / 0.527 | 0.432 / 0.449 | 1.488 / 1.491 | 2.169 / 2.174 | 0.667 / 0.670 | 1.109 / 1.103 | 0.433 / 0.448 | 0.501 / 0.499 | 4.737 | 4.755 | 1.06 % |
| ss, 1.1 V, 0 C | 1.493 / 1.502 | 0.939 / 0.959 | 3.796 / 3.771 | 5.928 / 5.934 | 1.580 / 1.592 | 3.798 / 3.794 | 1.002 / 1.016 | 1.615 / 1.642 | 13.774 | 13.831 | 0.42 % |
| ff, 1.3 V, 70 C | 0.301 / 0.307 | 0.278 / 0.293 | 0.805 / 0.785 | 1.077 / 1.015 | 0.451 / 0.457 | 0.447 / 0.498 | 0.233 / 0.254 | 0.252 / 0.240 | 2.355 | 2.355 | 1.35 % |
| sf, 1.1 V, 70 C | 0.737 / 0.737 | 0.535 / 0.552 | 1.642 / 1.648 | 3.076 / 3.076 | 0.884 / 0.888 | 1.345 / 1.355 | 0.542 / 0.553 | 0.688 / 0.682 | 6.381 | 6.402 | 0.85 % |
| fs, 1.1 V, 70 C | 0.615 / 0.602 | 0.677 / 0.716 | 2.547 / 2.506 | 2.008 / 1.922 | 0.479 / 0.483 | 1.350 / 1.372 | 0.579 / 0.590 | 0.558 / 0.541 | 5.208 | 5.154 | 1.05 % |

In the model and on the transistors the read of 1 is the slower read at
every corner, so the model and transistor columns are reads of 1.

CPU time of one corner (user and system time of `signoff sim`, from
`/usr/bin/time -v`): tt 157 s, ss 140 s, ff 160 s, sf 152 s, fs 155 s. The
four stage decks take 18 to 25 s of it, the whole-macro read the rest. One
run holds 3.2 GB.

## The read of 1 at ss misses 10 ns

At ss, 1.1 V, 0 C the read of 1111 that follows a read of 0000 in the same
column takes 13.83 ns on the transistors and 13.77 ns in the model. RBL15
rises at about 0.1 V/ns through the read port's pMOS devices, which gives
5.9 ns from RWLB to RBL, and the tristate buffer then needs 3.8 ns on that
slope. The read_access bench reports 8.84 ns (read of 1 8.67 ns) because its
first read starts with RBL15 at 0.53 V after the `uic` start, not at 0.

The row `model_read_access` (the model's read access at ss, at most 10 ns, as
the transistors' row) therefore fails on the clean design, and it stands on
signoff/pending. The read path has not been changed here.

## Planted fault

tests/faults/tsb_pullup_hvt.patch (the enable pMOS of the tristate buffer's
pull-up stack drawn as high-Vt) is aimed at `spec:model_read_access` too. It
was applied to a copy of the project and the bench run at ss with
`signoff sim`:

| | model | transistors | T_TSB1 deck / transistors | T_OUT1 deck / transistors |
|---|---|---|---|---|
| clean | 13.774 ns | 13.831 ns | 3.798 / 3.794 ns | 1.615 / 1.642 ns |
| with the patch | 21.805 ns | 21.816 ns | 8.569 / 8.545 ns | 4.876 / 4.874 ns |

The model's figure rises by 8.0 ns and stays within 0.33 % of the
transistors. Because the row already fails without the patch, signoff's
faults check cannot count the fault as caught until the read of 1 at ss is
under 10 ns. The faults check itself was not run.
