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
     - A short whole-macro bench, setup_hold, holds each input valid only from 10 ns before CLK rise to 2 ns after it, with inverted values outside, at every corner. It first lived in the critical bench, which now keeps its inputs steady through the cycle at half the cost. The datasheet states these times.
     - setup_hold at every corner and at ss, 1.0 V, 0 C
   * - P4
     - A release of RSTN in a low phase followed by an access at the next rise is dropped.
     - minor
     - The pin table requires CEN high through the first CLK rise after release. The controller smoke deck releases reset in both phases.
     - controller smoke deck; the reset test of the logic bench is not built yet

Review of the first cut
-----------------------

The landed first cut was read as a designer reads it, its runs were repeated at the kit's skew corners,
and the plan of the next work was read against the specification. R1 to R4 were repaired on the design,
R5 to R9 changed the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - write_margin at fs, 1.1 V (slow nMOS, fast pMOS) gave 193 and 206 mV against 305 and 389 mV at sf, and its lowest of 200 mismatch samples was 101 mV. The first cut never held fs to the row.
     - serious
     - The hvt pull-ups go to L = 0.25 um, the row write access devices to W = 1 um and the generator's keepers to L = 4 um. On the extracted core fs gives 251 and 299 mV at 0 and 70 C (198 and 202 mV on the schematic with the switches held on), and a project row holds the rail sag inside the plan's band. The column-half hold at sf, where the pull-up is slow, is the margin that paid for it. After the read port was widened for the read access (M1), 50 samples at fs, 0 C give mean - 3 sigma 119.5 mV, just under the 120 mV aimed at (lowest sample 137.5 mV; runs/mc_fs.md), which stays on signoff/pending.
     - write_margin and rail_sag at sf and fs, 0 and 70 C; make margins (with and without the assist); make mc (runs/mc_fs.md)
   * - R2
     - The checkerboard at ss, 1.0 V, 0 C failed with 144 to 176 errors a segment. The kit latches (high-Vt pull-ups) behind a nor3_4 enable left AQ0 rising 6.5 ns after CLK rise, so CWL opened on the old column select.
     - serious for the stretch row
     - The latch enable and the twelve input latches are hand-written standard-Vt cells. The input path settles 6.0 ns after CLK fall at ss, 1.1 V, 0 C (13.8 ns of the low phase left) and 12.5 ns after it at 1.0 V.
     - setup_hold at every corner, setup_hold_errors_1v0 at ss 1.0 V, checkerboard_1v0
   * - R3
     - standby checked its three patterns in a shell loop whose status was the last one's, and no row judged the state check, so a flip in the all-0 or all-1 pattern was lost.
     - moderate
     - Every pattern's check runs, any failed check fails the bench, and rows hold the state checks of standby, read_access and power to 0. A run with one cell of the all-0 pattern expected at 1 (a scratch copy of the case, not committed) gave ``standby_errors`` 1 and failed the row.
     - standby_errors, read_access_errors, power_errors
   * - R4
     - CI took 55 to 60 minutes and 222 to 286 CPU-minutes on 8 cores, about 115 minutes on a 2-core machine before the tile, the model, the logic and the flow.
     - serious
     - The setup and hold test moved to its own short bench, the pattern decks use the trapezoidal method with a 2 ns step limit (validated at ss against gear, runs/simulator_settings.md), and hold_colhalf takes its butterflies from slow ramps instead of DC sweeps. CI on commit bf4c9cc: 2039 s and 176 CPU-minutes on 8 cores.
     - the CPU table printed by ``make test``; runs/simulator_settings.md
   * - R5
     - Once the pair and generator are drawn, faults patched into their schematics no longer reach a simulation.
     - serious
     - The assist's fault patches the generator's schematic and the layout script alike and redraws the GDS. The read path's fault sits in the tristate buffer, which stays a schematic.
     - faults of signoff/inibit.toml
   * - R6
     - A slip that only removes the assist can leave a rebalanced cell above 120 mV.
     - serious
     - The assist's fault (the write bitline inputs of the generator's AND gates swapped) is aimed at rail_sag, which holds the sag inside the plan's band of 100 to 250 mV.
     - fault dvdd_and_inputs_swapped
   * - R7
     - The tile's LVS reads labels in its top cell only, so a swapped label inside a leaf could pass.
     - serious
     - signoff/array.toml lists every drawn leaf and the array block, each with its layout, so each gets DRC and LVS (the tile did so before the block replaced it).
     - signoff/array.toml
   * - R8
     - A model fitted to slowed blocks tracks slowed transistors, and a flow that synthesises the RTL again routes another netlist.
     - serious
     - Planned with the model and the flow, which are not built yet.
     - signoff/pending
   * - R9
     - The kit's skew files are named the other way round from the specification's intent, so a row held at one of them could sit on the easy corner.
     - serious
     - The locked rows write_margin and hold_colhalf run at both skew corners.
     - write_margin, hold_colhalf

Review of the input latch change
--------------------------------

The hand-written input latches of R2 change the architecture, so the change was reviewed on its own.
The review used small decks (controller, decoders and drivers with the array as wire capacitance, at
ss 1.1 V and 1.0 V 0 C, ff 1.3 V 70 C, and both skews at 0 and 70 C) and no whole-macro run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - OpenROAD stops on the controller netlist with no LEF for inibit_latchen, and OpenSTA with the kit's Liberty sees the thirteen hand cells as black boxes, so the flow's slack rows would time only the reset flop.
     - serious for the flow
     - The latches and their enable enter the flow as macros: LEF abstracts on the site grid (tools/cell_lef.py, layout not drawn) and Liberty views characterised in ngspice at the flow's two kit corners (tools/characterise.py), with the latches as latches. The enable is kept off the clock tree (doc/failures.md).
     - flow bench (flow_setup_slack, flow_hold_slack, flow_violations); setup_hold on the routed netlist
   * - L2
     - The read and write flags are still kit gates with stacked high-Vt pull-ups. At ss, 1.0 V, 0 C with 10 ns setup, WR crosses 50% 0.7 ns after CLK rise, so the write window opens 6.7 ns after CLK against 1.4 ns at 1.1 V.
     - moderate
     - None yet. Within the supply range WR settles 6.2 ns before CLK rise at ss, 1.1 V, 0 C and 5.6 ns at sf, 0 C, and the 1.0 V checkerboard and setup_hold rows pass. Standard-Vt flag gates are the fix if the 1.0 V room is wanted.
     - setup_hold_errors_1v0, checkerboard_1v0
   * - L3
     - setup_hold checks only the final states, so a late window passes. At ss, 1.1 V, 0 C the read window opens 1.47 ns after CLK at 10 ns setup and 3.84 ns after it at 0.5 ns setup, about 2.4 ns more read access.
     - moderate
     - The datasheet gives 10 ns setup and 2 ns hold, the times the bench holds, and the low-phase room of the input path, not the shortest setup that still wrote.
     - setup_hold, read_access
   * - L4
     - At 1.0 V the testbench's kit buffer delays CLK by 3.15 ns and a rising input by 1.1 ns, so the 2 ns hold at the sources is about 0.04 ns at the pins.
     - minor
     - None. The pin rules are stated at 1.1 to 1.3 V, where the hold needed at the pins is at most 0 ns at every corner of the review.
     - setup_hold at every corner
   * - L5
     - The controller's RDENF and WRENF are called the windows' far ends, but the macro connects them to the window gate's outputs.
     - minor
     - None in the schematic, where no window is active in any low phase. To be taken from the last driver once wire resistance is extracted.
     - setup_hold
   * - L6
     - The behavioural model of the input latch ignores GB, so a swapped or stuck GB would pass a logic bench.
     - minor
     - None in the model. A swap of G and GB opens the latch in the high phase, which the logic bench catches (the planted fault ctrl_a3_latch_enable_swapped). A GB stuck on its own still passes the Icarus benches, and only the transistor benches see it.
     - logic bench and its fault; setup_hold and the pattern benches on transistors
   * - M1
     - A read of 1 that follows a read of 0 in the same column at ss, 1.1 V, 0 C takes 13.8 ns on the transistors (model bench). read_access gave 8.84 ns because its deck starts with uic and RBL15 sat at 0.53 V, so its first read of 1 swung half the bitline.
     - serious
     - read_access reads the far word once before its measured reads, so each measured read swings its bitline from the other rail. The read path is then brought under 10 ns at ss (doc/failures.md).
     - read_access, model, model_read_access

Review of the last two landings
-------------------------------

The read port's widening, the mismatch runs and the crossings were read again once they had landed, and
two findings of the plan's own review (D3 and D5) were taken up with the dense pair. R14 to R16 came
from reading the dense pair's figures against the datasheet and its benches.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R10
     - The write margin's mismatch aim at fs, 1.1 V, 0 C missed: mean - 3 sigma 119.5 mV over 50 samples against 120 mV, after the read port's inverter pMOS went to 2 um. A copy with that pMOS at 1 um gave 251.4 mV against 242.8 mV nominal, so its gate load on QB caused the whole drop.
     - serious
     - The column access devices go to W = 0.5 um, the strongest of the levers tried (runs/sizing_fs.md, doc/failures.md). On the extracted dense pair fs gives 244.9 and 277.2 mV nominal at 0 and 70 C, and 200 samples give mean - 3 sigma 164.0 and 193.5 mV (lowest samples 174.0 and 204.1 mV). The row left signoff/pending.
     - write_margin at sf and fs; make mc CORNER=fs SAMPLES=200 (runs/mc_fs.md)
   * - R11
     - The planned mismatch runs, 200 samples at fs and 100 at sf, had not been made.
     - serious
     - Both runs were made on the final pair with the write margin and the three hold margins each. The write margin's worst corner under mismatch is sf, 0 C: mean - 3 sigma 138.9 mV, lowest sample 133.2 mV (fs, 0 C: 164.0 and 174.0 mV), as the datasheet gives. Every hold margin's mean - 3 sigma is at least 200.9 mV, with no flip.
     - make mc CORNER=fs SAMPLES=200 (runs/mc_fs.md), make mc CORNER=sf SAMPLES=100 (runs/mc_sf.md)
   * - R12
     - read_access and setup_hold had never run at the crossings, and setup_hold gave 24 errors at sf, 1.0 V, 0 C on the routed controller.
     - serious
     - Both run at the seven crossings on the final pair (runs/crossings.md). sf, 1.1 V, 0 C gives 0 errors. sf at 1.0 V, below the supply range, still fails on the flags' high-Vt pull-ups (doc/failures.md).
     - make crossings (runs/crossings.md); setup_hold at every corner
   * - R13
     - The column-half-selected cells recovered slowly after a write window: a held 1 read 0.74 V at sf, 0 C 7 ns after the window closed.
     - moderate
     - None to the circuit. The recovery to 90% of VDDA is measured at every crossing and stated with the shortest cycle it allows, and two words of one word column written in consecutive cycles read back with no error at the slowest crossing (runs/recovery.md).
     - make recovery (runs/recovery.md)
   * - R14
     - The assist table, its plot and its sentence on the assist's worth were all made on the old pair. On the dense pair the sag fell from 173.5 to 104.6 mV at fs, 1.1 V, 0 C, 4.6 mV above its row's floor, and a scratch run gave the assist a worth of 1.19 times there against the paper's 1.53.
     - moderate
     - make assist reruns the table at every corner on the final pair (runs/assist.md), and the datasheet's table, plot and sentence come from it. Started with X and XB equal to their cells, the column sags 0.78 mV instead of 104.6 mV, so nearly all of the sag is the charge that the half-selected cells share with their X and XB nodes, and the switch-off adds 60.2 mV of it (doc/failures.md). The generator is not resized: at sf, 0 C the worst write margin is 238.5 mV with and without the assist (2.1 mV apart over the loaded column alone), and on a quiet column, the write's worst background, the rail hardly drops at all, so a deeper drop of the same generator buys little where the margin is lowest. The column-half hold's room (197.6 mV against 100 mV) stays unused.
     - make assist (runs/assist.md); write_margin and rail_sag at sf and fs
   * - R15
     - doc/butterfly.png, doc/read.png and doc/write_trip.png were drawn from the old pair, and the read plot's caption gave 9.0 and 8.4 ns where CI gives 7.33 and 7.23 ns. make typ printed its progress every five minutes, where the README says every half minute.
     - moderate
     - make plots redraws all three from the final pair, and each caption takes its figures from that run. make typ prints a line at every look, every 30 s, and the README gives its time on the final pair.
     - make plots; make typ; tests/test_progress.py
   * - R16
     - write_margin started every half-selected row with X and XB opposite to its cell, the background of the deepest sag. That helps the write: at fs, 1.1 V, 0 C a quiet column (X and XB equal to their cells) gave 212.7 mV against the 244.9 mV reported.
     - moderate
     - write_margin bisects over both backgrounds and reports the worse, and the sag stays that of the loaded one. The row is still met: its worst is 212.7 mV at fs, 0 C in CI on 276c3d2, where it was 240.6 mV at sf, 0 C over the loaded background alone. The mismatch runs of runs/mc_fs.md and runs/mc_sf.md were made before this. 50 samples at 0 C over both backgrounds give mean - 3 sigma 133.2 mV at fs and 137.7 mV at sf (runs/mc_write_quiet.md), against 164.6 and 141.5 mV over the loaded background alone, so the aim of 120 mV still holds; the 70 C points were not rerun.
     - write_margin at sf and fs; tests/test_write_trip.py; runs/mc_write_quiet.md
   * - R17
     - Read against its case, the power run's array starts at all 1s and 11 of its 12 reads return 1111; the datasheet gave it as random data.
     - minor
     - The datasheet and README name the run's condition.
     - power at tt
   * - D3
     - New rows and extraction could overrun CI's 200 CPU-minutes.
     - serious
     - Each bench's CPU time is printed in CI's log. The dense pair took CI to 210.7 CPU-minutes (189.1 on the old pair): its four extra kit MOSFETs a pair add 2560 equations and 11 to 13% to every iteration's device evaluation, with the same steps (runs/simulator_settings.md). Merging the fingers was tried and rejected, since it moved the write margin by 15 mV and read access by 1.7%. critical and checkerboard take a relative tolerance of 2e-3, and hold_colhalf runs its butterflies on a circuit of the lone cell, both validated (runs/simulator_settings.md), and power runs the trapezoidal method (1.5% more power than gear). CI on clean clones took 166.0 CPU-minutes and 2122 s on 276c3d2 and 177.1 CPU-minutes and 2323 s on 1d519e6, the same benches, with write_margin's trials doubled for R16. The drawn column periphery added 9% to a whole-macro run (342.8 against 314.1 s for one segment of critical, the finger devices of the three new leaves) and the array block's own checks about 3. The rail sag's row and the generator's fault now run the write margin's first trial alone (7.6 CPU-minutes of the fault fell to 0.5), setup_hold and array_write take the pattern decks' tolerances, hold_colhalf's column writes a 0.25 ns step limit and the model's macro read device bypass, each validated (runs/simulator_settings.md). CI on a clean clone of 4f95308, the drawn column periphery, took 175.9 CPU-minutes and 2423 s; the first run of the block, before these changes and on a slow machine (its pytest step 47.9 s against 29.7 to 37.5 s), took 251.7 in signoff's runs.
     - .ci/run log (README)
   * - D5
     - The routed controller's die was 60 x 60 um for about 240 um2 of cells.
     - moderate
     - The die is 22.08 x 24.48 um, a core of 42 sites by 7 rows at 68% use with its own met4 and met5 grid. It closes with no violation, 2.74 ns setup and 0.20 ns hold slack at the flow's corners (runs/flow.md). The column periphery's height and the macro box come with the array and the macro.
     - flow bench (flow_setup_slack, flow_hold_slack, flow_violations); setup_hold at every corner and at sf, 1.1 V, 0 C

Review of the drawn array
-------------------------

The array and its column periphery were drawn as one block (layout/array_block.py over the drawn leaves),
and the benches were read again against what the block's own extraction gives.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - The benches of signoff/inibit.toml simulate the extracted leaves with the array and macro levels as netlists, so the wires that the block script draws between leaves carry no load there. In the block's extraction RBL15 carries 18.52 fF of wiring against 15.03 fF in its sixteen pair shares and its buffer, since RBL's line over the generator and both drivers belongs to no leaf, and DL3 10.35 fF against 6.68 fF in its four buffers. The tristate buffer's estimates (2 fF on RBL, 4 fF on DL for each buffer, 16 fF a data line) left with its drawing, and read access at ss fell from 7.3307 to 7.2311 ns.
     - moderate
     - The macro level, which is not drawn yet, adds each data line's measured wire, 3.7 fF, and the model's stage decks load their data lines alike; read access at ss is then 7.3148 ns. RBL stays 3.5 fF (19%) short of the block's in the leaf benches, since its wire lies inside the array level, whose netlist is the block's LVS schematic. The extracted block carries every wire, and the array_write row simulates it at tt, ss and ff; the read access of the whole extracted macro comes with the drawn macro.
     - array_write (signoff/array.toml); read_access; the block's extraction (build/signoff/array)
   * - A2
     - The tristate buffer's planted fault (its enable pMOS high-Vt) no longer failed read access once the buffer was drawn: 9.9858 ns against the 10 ns limit in the first CI run of the block, with no wire on DL. Making the whole pull-up stack high-Vt, or the data pMOS standard-Vt, stops the read of 1 altogether (Q stays low), which signoff takes as an error and not as a caught fault.
     - moderate
     - The fault stays the enable pMOS high-Vt, in the schematic and in the layout (one hvtp rectangle). With the data line's measured wire the read of 1 takes 10.443 ns at ss, over the limit.
     - faults tsb_pullup_hvt and tsb_pullup_hvt_model (signoff/inibit.toml)
   * - A3
     - The assembly's own straps and vias had no planted fault, and the tile's fault sat in the pair.
     - minor
     - array_sel_via_missing leaves out the select via2 of the last column, which LVS of the block catches; the pair's fault stays in signoff/array.toml.
     - faults of signoff/array.toml

Ports changed from the plan
---------------------------

- ``inibit_bitcell`` brings out Q and QB, so that a bench can force and observe the storage nodes of a standalone cell. The pair keeps them internal.
- ``inibit_ctrl`` takes RDENF and WRENF, the far ends of the two windows, for the latch interlock of P1.
