# Controller flow

Written from `make flow` on commit 8a2cf61, one thread, run alone. A second `make flow` on
commit 7838152 gave the same figures (118.4 s user, 10.7 s system). The routed netlist (build/inibit_ctrl_routed.spice)
of both runs is the same, line for line, as the one an earlier run of the same
configuration wrote, on which the setup_hold runs below were made.

## Flow figures

Slack from OpenSTA in the final report of the flow, on the parasitics that OpenRCX extracted,
with the 5% derates of flow/constraint.sdc. A latch that borrows time counts the borrow it has
left before it closes (tools/flow_figures.py).

| figure | slow (ss, 1.28 V, -40 C) | fast (ff, 1.95 V, -40 C) |
|---|---|---|
| worst setup slack | 3.1675 ns (WR) | 6.6638 ns |
| worst hold slack | 1.8586 ns | 0.2225 ns (DQ0, held until CLK falls) |

Violations after detailed routing: 0 from the router's last pass, 0 antenna violations
(nets and pins).

Cells of the routed controller: the twelve input latches, the latch enable, the reset flop,
its tie cell, and3b and nor3b flag gates and one buf_4 that the repair put on WR. The clock tree
builder found the reset flop alone on CLK and inserted no buffer. The 30 tap cells and 283
fill cells are physical only and are left out of the SPICE netlist.

## CPU time

`/usr/bin/time -v` over flow/run_flow.sh: 127.6 s user and 12.2 s system, 2 min 19 s wall,
590 MB peak. About 80 s of it is the characterisation of the hand cells (two ngspice runs),
and about 50 s the flow itself.

## setup_hold on the routed netlist

`signoff sim signoff/inibit.toml setup_hold --corner C` for each of the five corners, schematic
periphery with estimated wire loads, extracted pair and generator. `signoff sim` also runs the
1.0 V, 0 C case at every corner, where the configuration holds it at ss alone.

| corner | wrong reads | wrong writes | flips | errors |
|---|---|---|---|---|
| ss, 1.1 V, 0 C | 0 | 0 | 0 | 0 |
| ss, 1.0 V, 0 C | 0 | 0 | 0 | 0 |
| ff, 1.3 V, 70 C | 0 | 0 | 0 | 0 |
| tt, 1.2 V, 27 C | 0 | 0 | 0 | 0 |
| sf, 1.1 V, 70 C | 0 | 0 | 0 | 0 |
| fs, 1.1 V, 70 C | 0 | 0 | 0 | 0 |
| ff, 1.0 V, 0 C | 0 | 0 | 0 | 0 |
| tt, 1.0 V, 0 C | 0 | 0 | 0 | 0 |
| fs, 1.0 V, 0 C | 0 | 0 | 0 | 0 |
| sf, 1.0 V, 0 C | 8 | 12 | 4 | 24 |

At sf (fast nMOS, slow pMOS), 1.0 V, 0 C the synthesised netlist fails as well, with 8 wrong
reads, 8 wrong writes and no flip (16 errors, the same command with benches/setup_hold.sp
including build/inibit_ctrl.spice for that run only). The routed netlist differs from it by the
buf_4 that the flow put on WR. No row of the specification or of the project runs at sf and
1.0 V, which lies below the supply range, and the failure was not looked into further.

The first routed netlist, with two clock buffers ahead of the latch enable, gave 16 errors at
ss, 1.0 V, 0 C (doc/failures.md).
