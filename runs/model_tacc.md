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
1 swings only half the bitline. The read_access bench uses the same case. The access time is measured by
tools/access_time.py from CLK at the macro pin to the last Q crossing, and
tools/check_states.py checks every cell every cycle.

`tacc_err_pct` is the larger of the two reads' errors, |model - transistor| /
transistor. The bench also prints the transistors' own stage delays, taken
at the same nodes (RDEN, RWLB15, RBL15, DL3, Q3).

## Results

Runs of `signoff sim signoff/inibit.toml model --corner C` on commit 52da563,
ff and sf as one command with `-j 2`. Delays in ns, deck value over
transistor value. The model and transistor columns give the slower read,
named in the last column but one.

| corner | T_WINDOW | T_ROW | T_CELL0 | T_CELL1 | T_TSB0 | T_TSB1 | T_OUT0 | T_OUT1 | model | transistors | slower read | error |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt, 1.2 V, 27 C | 0.477 / 0.477 | 0.313 / 0.322 | 1.350 / 1.348 | 1.514 / 1.533 | 1.172 / 1.177 | 0.670 / 0.683 | 0.349 / 0.370 | 0.428 / 0.407 | 3.661 | 3.693 | 0 | 0.87 % |
| ss, 1.1 V, 0 C | 1.163 / 1.165 | 0.521 / 0.541 | 3.485 / 3.442 | 4.158 / 4.147 | 2.540 / 2.552 | 2.227 / 2.234 | 0.647 / 0.654 | 0.937 / 0.926 | 9.006 | 9.015 | 1 | 0.10 % |
| ff, 1.3 V, 70 C | 0.320 / 0.321 | 0.228 / 0.236 | 0.730 / 0.696 | 0.768 / 0.737 | 0.775 / 0.818 | 0.274 / 0.302 | 0.233 / 0.232 | 0.278 / 0.278 | 2.286 | 2.303 | 0 | 0.73 % |
| sf, 1.1 V, 70 C | 0.673 / 0.676 | 0.391 / 0.405 | 1.445 / 1.433 | 2.142 / 2.139 | 1.390 / 1.417 | 0.764 / 0.773 | 0.454 / 0.473 | 0.555 / 0.560 | 4.525 | 4.552 | 1 | 1.13 % |
| fs, 1.1 V, 70 C | 0.597 / 0.577 | 0.498 / 0.526 | 2.365 / 2.284 | 1.408 / 1.353 | 1.486 / 1.490 | 0.832 / 0.848 | 0.367 / 0.371 | 0.557 / 0.531 | 5.314 | 5.248 | 0 | 1.49 % |

The other read, model over transistors: tt 3.402 / 3.421 ns (read of 1), ss
8.356 / 8.354 ns (read of 0), ff 1.868 / 1.874 ns (read of 1), sf 4.353 /
4.403 ns (read of 0), fs 3.892 / 3.835 ns (read of 1).

The read path was changed for the read of 1 at ss (doc/failures.md, "Read
of 1 after a read of 0 over its limit at ss"). The tristate buffer's
threshold is now lower, so the read of 0 is the slower read at tt, ff and fs,
where RBL rises faster against its fall than at ss.

These runs were not timed. On commit b72a8c3, before the change, one corner
took 140 to 160 s of CPU time (user and system time of `signoff sim`, from
`/usr/bin/time -v`), of which the four stage decks took 18 to 25 s, and one
run held 3.2 GB.

## Planted fault

tests/faults/tsb_pullup_hvt.patch (the enable pMOS of the tristate buffer's
pull-up stack drawn as high-Vt) is aimed at `spec:model_read_access` too. It
was applied to a copy of the project at commit 52da563 and the bench run at
ss with `signoff sim`:

| | model | transistors | T_TSB1 deck / transistors | T_OUT1 deck / transistors |
|---|---|---|---|---|
| clean | 9.006 ns | 9.015 ns | 2.227 / 2.234 ns | 0.937 / 0.926 ns |
| with the patch | 13.104 ns | 13.110 ns | 4.713 / 4.713 ns | 2.549 / 2.541 ns |

The model's figure rises by 4.1 ns, over the row's 10 ns, and stays within
0.05 % of the transistors. read_access on the same copy gives 13.12 ns. The
faults check of `signoff run` itself was not run.
