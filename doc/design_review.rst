Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and a second reading of the plan added four cases. Each finding is kept here
with its failing case, severity, fix and the test or run that covers it. A row
that names a part not built yet is also listed in ``signoff/pending``.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - A read of word (15, 3) at ss, 1.1 V, 0 C through a kit flip-flop, predecode and an output latch sums to 11 to 17 ns.
     - serious
     - A, CEN, WEN and D pass through latches that are transparent while CLK is low. The hand-drawn window gate opens RDEN and WREN straight from CLK rise, and Q is driven flow-through from the data line.
     - read_access at ss
   * - DR2
     - WBLB returns to an idle 0 before CWL falls at fs, both series paths are open with the rails restored, and the cell resolves at random.
     - serious
     - The write bitlines carry data at all times. Each pair's write driver holds them through a latch that is transparent only while both CWLs of the pair are low.
     - critical at every corner, read_access
   * - DR3
     - At fs, 70 C, the dropped rail falls to VDDA - Vtn and a half-selected 1 on it keeps almost no margin.
     - serious
     - A weak pMOS keeper beside each power switch bounds the sag, and a long series device in the AND delays the switch-off so the full pMOS refills the X charge shared at CWL rise. hold_colhalf takes its rail from a real write of each value.
     - hold_colhalf (fs, 50 samples), write_margin (sf), critical
   * - DR4
     - A flip of an already tested word in word column 3 is never read again.
     - serious
     - Every cell is compared with the expected map at the end of every cycle.
     - critical, checkerboard
   * - DR5
     - A whole-array transient in one run exceeds a run's 30 minutes and CI's 120.
     - serious
     - The checkerboard runs in four segments and the critical pattern in two, each from the state the earlier ones leave, set by ``.ic``.
     - CI wall time, reported with each bench's CPU time
   * - DR6
     - X and XB history changes the sag.
     - minor
     - The column benches start every other row with X and XB opposite to its cell.
     - write_margin, hold_colhalf
   * - DR7
     - A bench passes although its circuit failed.
     - minor
     - Every storage node starts from a stated ``.ic`` and is checked at 5 ns. write_margin fails when no level trips, and the access time tool fails on a wrong read or a missing Q edge.
     - tests of the tools, every whole-macro bench
   * - DR8
     - RSTN released near CLK rise lets flags and address leave reset in different cycles.
     - minor
     - The controller holds RD and WR at 0 until the first whole low phase after release, and the pin table asks for CEN high across the release.
     - controller smoke deck (both release phases); logic bench not built yet
   * - DR9
     - The block diagram showed four write drivers for eight pairs.
     - minor
     - One write driver a pair.
     - the macro netlist
   * - DR10
     - The write margin bench has no controller.
     - minor
     - write_margin drives the real window gate from a 40 ns clock, so the window is the one the gate gives at the corner.
     - write_margin
   * - DR11
     - Standby leakage depends on data.
     - minor
     - The standby bench reports the worst of all 0, all 1 and the checkerboard.
     - standby at ff
   * - DR12
     - No power budget covered crowbar current in half-selected cells on a sagged rail.
     - minor
     - The power run starts from all 1s, so its writes of 0 go into columns of 1s.
     - power at tt
   * - P1
     - After a write of (5, 0), the address of (5, 1) reaches the column drivers through the open latches before WREN has fallen, and CWL1 opens under a live WWL.
     - serious
     - The latches open only while CLK is low and both windows have returned low at their far ends (``open = !CLK & !RDENF & !WRENF``). The controller gains the ports RDENF and WRENF for this. The benches change the address while CLK is high, right after writes.
     - critical (a write of (15, 0) is followed by a write of (15, 1)), checkerboard
   * - P2
     - The hold bench could neither hold X at 0 (the access device writes the cell) nor let it float (the stored charge is lost in DC), and XB high was never applied.
     - serious
     - For each sample the column is written with both values while every half-selected cell has X and XB opposite to its data, and any flip or failed write leaves the sample without a margin. The butterfly is then taken with X and XB floating at the measured sag.
     - hold_colhalf
   * - P3
     - No bench tests input setup and hold, so a slow latch and predecoder could pass every row.
     - serious
     - The critical bench holds each input valid only from 10 ns before CLK rise to 2 ns after it, with inverted values outside, at every corner. The datasheet states these times.
     - critical at every corner
   * - P4
     - A release of RSTN in a low phase followed by an access at the next rise is dropped.
     - minor
     - The pin table requires CEN high through the first CLK rise after release. The controller smoke deck releases reset in both phases.
     - controller smoke deck; the reset test of the logic bench is not built yet

Ports changed from the plan
---------------------------

- ``inibit_bitcell`` brings out Q and QB, so that a bench can force and observe the storage nodes of a standalone cell. The pair keeps them internal.
- ``inibit_ctrl`` takes RDENF and WRENF, the far ends of the two windows, for the latch interlock of P1.
