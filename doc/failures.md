# Design failures

Each entry is a failure met while the first cut was brought up, with its cause and the fix that went in.

## Controller latches opened late at ss

- Seen in: the controller smoke deck (benches/ctrl_smoke.sp) at ss, 1.1 V, 0 C. RD settled 14.1 ns after CLK fall, leaving about 6 ns of the 20 ns low phase for predecode.
- Cause: one x1 NOR3 (CLK and the two window feedbacks) drives the gates of all twelve input latches. Its pull-ups are high-Vt devices in series, and at ss and 1.1 V the net took 11.7 ns from 10% to 90%.
- Fix: the synthesis script maps that gate to sky130_fd_sc_hd__nor3_4 and stops the build if the mapping ever changes. The gate and the latches were later replaced by hand-written cells (next entry).

## Input latches missed the low phase at 1.0 V

- Seen in: the checkerboard's stretch row at ss, 1.0 V, 0 C, with 144 to 176 errors a segment. Every failing write was one whose inputs rose in that cycle.
- Cause: the kit cells of the input path. A short copy of the checkerboard deck (first six writes of segment 1, `signoff sim` at ss with vdd = 1.0 and temp = 0) shows the chain from CLK fall. WREN fell after 2.5 ns, the nor3_4 latch enable rose 7.7 ns later, and a dlxtp_1 latch then took 15.5 ns to raise AQ0. AQ0 rose 6.5 ns after CLK rise and the last predecoder output 9.1 ns after it, while the write window was already open on the old column. Falling outputs were about 5 ns faster. Every pull-up in sky130_fd_sc_hd is a high-Vt pMOS. At ss and 0 C a 1 um device gives 1.4 uA at 1.0 V against 5.1 uA at 1.1 V, where a standard-Vt one gives 10.2 uA and 19.8 uA (one-device DC run at full gate and drain voltage, not committed). The latch has two such pull-up stages and the enable a stack of three.
- Fix: the latch enable (inibit_latchen) and the twelve input latches (inibit_inlatch) are hand-written standard-Vt cells. The RTL instantiates them, Yosys keeps them as black boxes and tools/yosys_to_spice.py takes their pin order from cells/. CLK reaches G through one gate, so at ss and 1.1 V G falls 0.7 ns and GB rises 1.2 ns after CLK rise. The flags and the reset flop stay kit cells. The new cells add VDD leakage, not VDDA leakage. The controller's VDD current with the clock low and reset asserted rises from 0.7 nA to 159 nA at ff, 1.3 V, 70 C, nearly all of it through the standard-Vt pMOS (one-deck operating point, not committed). The standby bench at ff gives 1.73 uA from VDD and VDDA (1.58 uA in CI before the change) and an unchanged 0.97 nA a bit from VDDA.
- Runs after the fix, all at ss and 0 C: the same short deck writes all six words, and the input path settles 6.0 ns after CLK fall at 1.1 V and 12.5 ns after it at 1.0 V (10.9 ns and 28.3 ns with the kit cells). setup_hold passes at 1.1 V and 1.0 V (it gave 20 errors at 1.0 V before). All four checkerboard segments give 0 errors at 1.0 V, and read_access at 1.1 V is 8.39 ns (8.54 ns in CI before the change).

## The write margin at fs had too little room under mismatch

- Seen in: write_margin at fs (slow nMOS, fast pMOS), 1.1 V, on the first cut. The margin was 193 mV at 0 C and 206 mV at 70 C, against 305 and 389 mV at sf. The 200-sample mismatch run at fs (runs/mc_fs.md as it stood then, since rewritten by later runs) reached 101 mV with a sigma of 28 mV, so mean - 3 sigma was about 110 mV, under the 120 mV of the write row. With the generators' switches held on (`--at assist=0`), fs gave 122 and 120 mV at 1.1 V and 26 mV at 0.9 V (70 mV with the assist), so the assist was worth 1.6 to 1.7 times at 1.1 V and 2.7 times at 0.9 V.
- An earlier version of this entry concluded that the write margin did not depend on the assist. That was drawn from scratch runs at sf only, where the margin moved by under 2% with the rails swapped, the switch gates swapped or the follower drawn to ground. It was wrong for fs, the corner that limits the write.
- Cause: at sf the fast series pair overpowers the slow pull-up on its own, so the assist has nothing to do. At fs the series pair loses about 25% of its drive and the pull-up gains about 34%. The trip level is then set by the pull-up, by the rail it sees, and by the threshold of the two series nMOS devices. Their overdrive is small once the low write bitline is raised, so their mismatch moves the trip level directly. A longer pull-up raised the mean but left the sigma near 30 mV (table in runs/assist.md).
- Fix: the hvt pull-ups are drawn at L = 0.25 um, the row write access devices (WAL, WAR) at W = 1 um, and the generator's keepers at L = 4 um. The column access devices stayed at minimum width then, for the charge they share with half-selected cells (they went to 0.5 um later, in the entry on the widened read port below). Figures and the runs that made them are in runs/assist.md and runs/mc_write_fs.md.
- Result, fs, 1.1 V, schematic: 253.5 mV at 0 C and 283.6 mV at 70 C with the assist, 197.7 and 202.0 mV with its switches held on (runs/assist.md). Over 150 fixed-seed mismatch samples at 0 C the mean was 243.6 mV and the sigma 36.6 mV, so mean - 3 sigma is 133.8 mV, and the lowest sample gave 146.1 mV (runs/mc_write_fs.md). The 200 samples at 0 and 70 C that were planned were not run. The column-half hold at sf kept a mean - 3 sigma of 207.0 mV over 50 samples.
- A first candidate with the pull-ups at L = 0.25 um and the keepers at L = 4 um, but WAL still at 0.55 um, was stopped after 125 samples at 0 C with mean - 3 sigma at 121.2 mV and a lowest sample of 120.3 mV, too close to the limit.
- Rail sag: at full swing the sag is mostly the X charge of the 15 half-selected cells of the column, shared onto the rail and their Q nodes just after the switch opens. The keeper bounds only the slower part, and a keeper longer than 4 um no longer deepens the sag. Longer pull-ups lower it (they isolate the rail from the Q nodes), and a wider write access device raises it (a larger X). A shorter switch-off delay or a narrower switch pMOS moved it by 5 mV at most.

## Read of 1 failed at ss

- Seen in: read_access at ss, 1.1 V, 0 C. The write of 1111 into word (15, 3) took, but Q stayed at 0000.
- Cause, first: the read port used high-Vt pMOS devices (inverter and transmission gate), which give about 2 uA at ss and 0 C. RBL took 20 ns to rise from mid-rail.
- Fix, first: both read-port pMOS devices are standard-Vt at L = 0.18 um and W = 1 um. The longer L keeps their off current near 0.3 nA each at ff, 70 C, inside the leakage budget.
- Cause, second: with RBL fixed, DL still stopped at 0.52 V. The keeper of the data line (L = 1 um) was as strong as the series pMOS stack of the tristate buffer at ss and 0 C.
- Fix, second: keeper at L = 2 um, and the buffer's pMOS stack at W = 3 um.

## Whole-macro runs took minutes to start and ran out of memory

- Seen in: the first whole-macro runs. The operating point with 512 `.ic` nodes took 3 to 5 minutes, and a first `signoff run` at eight parallel runs lost six of them to the kernel's out-of-memory killer.
- Cause: every SKY130 device instance carries its own model, so one run of the 4,500-device macro holds about 3.3 GB; eight need 26 GB on a 24 GB machine. The operating point itself converged slowly with the storage nodes forced.
- Fix: the decks start with `uic` from the stated cell states and rails at VDDA, and the checker compares every cell with its `.ic` at 5 ns. `make test` runs six simulations at a time. The decks use the KLU solver and a 1 ns TMAX, which brought a 40 ns cycle from about 100 s to 10 to 15 s.

## CI over its CPU budget

- Seen in: the first cut's CI runs, 222 to 286 CPU-minutes on 8 cores, about 115 minutes on a 2-core machine against CI's limit of 120, before the tile, the model, the logic and the flow.
- Cause: the lock's whole-macro rows cost about 990 cycles of a 4,800-device netlist with 23,500 equations, and each cycle costs 8 to 10 s of one core in device evaluation at the switching edges, whatever the step limit. The critical bench also toggled every input three times a cycle for its setup and hold test (15 s a cycle), and hold_colhalf swept its butterflies as DC sweeps that solved the whole column at every point.
- Fix: the setup and hold test is a short bench of its own (setup_hold), so critical runs at the checkerboard's cost. The pattern decks use the trapezoidal method and a 2 ns step limit (24% less analysis time, the same states at ss, runs/simulator_settings.md). hold_colhalf sweeps its butterflies as 10 ms ramps, 13 s a sample instead of 28 to 35 s. make test prints each bench's CPU time, sampled from /proc during the run, and JOBS follows the cores and the available memory.
- Result: the CI run on commit bf4c9cc took 2039 s on 8 cores and 176 CPU-minutes in all (checkerboard 71, critical 57, hold_colhalf 18, setup_hold 11). That is inside the 180 CPU-minutes planned for this part, but the model, logic and flow still have about 24 CPU-minutes to share, and the lock's whole-macro cycles alone cost some 140.
- Seen again: the CI run on commit 92e5de3, with the drawn core extracted in every bench, took 212 CPU-minutes (checkerboard 88, critical 69), over the 180 planned before the model, logic and flow. A cycle of the extracted macro cost about 9 s alone and 10 to 11 s beside five other runs.
- Fix: device bypass in every whole-macro deck with the trapezoidal method, and a truncation error factor of 15 in the two pattern decks, which judge states only. Both were compared with the landed settings on the same decks (runs/simulator_settings.md): bypass changed no state and moved read access by 0.4 ps, and the looser factor left every state at every check within 1.9 mV.
- Result: the CI run on commit 0a5bb88, with the model, logic and flow added, took 2340 s on 8 cores and 194.9 CPU-minutes in all (checkerboard 64.9, critical 49.7, hold_colhalf 24.9, model 14.5, setup_hold 12.3, flow 2.4). That is inside the 200 CPU-minutes, with 5 to spare, and about 39 minutes on 8 cores against the 30 aimed at.

## Read access over its limit on the extracted core

- Seen in: read_access at ss, 1.1 V, 0 C once the pair was extracted: 10.61 ns against 10 ns (8.55 ns on the schematic), in a CI run of commit 287830f.
- Cause: the drawn read bitline carries about 1.3 fF of wire and larger drain junctions a cell, so RBL swings slowly, and it starts from mid-rail since it is never precharged. The tristate buffer's standard-Vt input switched only near 0.3 V on a falling RBL and 0.8 V on a rising one, 2.3 to 2.8 ns after RBL crossed mid-rail (probe run of the read deck at ss).
- Fix: low-Vt devices on the buffer's RBL input, a stronger enable stack and a larger data line inverter in inibit_dout. read_access at ss gives 8.84 ns (read of 1 8.67 ns) in CI; the buffer is on VDD, so the VDDA leakage row does not move.

## The routed controller missed the hold at 1.0 V

- Seen in: setup_hold at ss, 1.0 V, 0 C on the first routed controller (`signoff sim signoff/inibit.toml setup_hold --corner ss`), with 8 wrong writes and 8 wrong reads. The same run at ss, 1.1 V and both ff runs gave 0 errors.
- Cause: the clock tree builder treated the latch enable's CLK input as a sink and put two sky130_fd_sc_hd__clkbuf_8 ahead of it, with another three ahead of the reset flop. The latches then closed 1.2 to 1.6 ns later at ss, 1.28 V, -40 C (the flow's own slow corner, early and late paths), later still at 1.0 V, where the flow does not time, and the inputs, which change 2 ns after CLK rise, reached the still-open latches. At the flow's corners the hold slack was still positive (0.80 ns slow, 0.38 ns fast), so nothing in the flow flagged it. A hold margin of 1 ns made the repair pad the outputs, not the latch inputs, and was dropped.
- Fix: flow/pre_cts.tcl takes the enable's CLK pin off the net while the tree is built and flow/post_cts.tcl puts it back before timing repair, so CLK reaches G through one gate as in the synthesised netlist. The builder then finds the reset flop alone on CLK and inserts no buffer.
- Runs after the fix: setup_hold gives 0 errors at ss (1.1 V and 1.0 V, 0 C) and at ff (runs/flow.md).

## Read of 1 after a read of 0 over its limit at ss

- Seen in: the model bench at ss, 1.1 V, 0 C (runs/model_tacc.md), which reads the far word once before its measured reads. A read of 1 that follows a read of 0 in the same column took 13.83 ns on the transistors. read_access gave 8.84 ns only because its first read started with RBL15 at 0.53 V after the `uic` start. Once its case reads the word first (tools/stimulus.py), `signoff sim signoff/inibit.toml read_access --corner ss` on commit 2b702e6 gave 13.84 ns for the read of 1 and 8.84 ns for the read of 0.
- Cause: the pMOS devices at ss and 0 C. A standard-Vt pMOS gives 19.8 uA/um at 1.1 V and L = 0.15 um, and 10.8 uA/um at L = 0.18 um, against 83 uA/um for the nMOS (one-device DC runs, not committed). A scratch deck of the read path (far row driver, a column of 16 extracted pairs, the bit's four tristate buffers, dout and the Q load, not committed) showed the cell driving about 5 uA into RBL. RBL holds 55 fF (1 uA injected into a column with every read port closed: 46 fF from the 16 cells' wire and junctions, 8.4 fF from the buffer input and its wire estimate), so it rose at 0.09 V/ns. The read port's inverter pMOS held rbi near 0.98 V, and the gate pMOS conducts only with its source that high. The buffer's NAND then tripped at 0.70 V on that slope (0.62 V static), its standard-Vt pull-up stack took 2.1 ns to lift DL, and dout took 1.6 ns more.
- Levers in the scratch deck, RDEN rise to Q for the read of 1 / read of 0 (12.31 / 7.34 ns before): a lower buffer threshold alone 11.91 / 7.90 ns, a low-Vt buffer pull-up stack 10.27 / 7.81 ns, every periphery change together 9.20 / 7.19 ns (about 10.7 ns from CLK). The periphery alone could not reach 10 ns, so the cell changed too. In the cell, a 2 um inverter pMOS cut the time from RWLB to RBL at half VDD from 5.94 to 4.36 ns (4.52 ns on the redrawn pair in attempt 1). A wider or low-Vt gate nMOS gained at most 0.5 ns. A low-Vt gate pMOS (4.06 ns) and an inverter pMOS at L = 0.15 um were not used, because the VDDA leakage row would carry their off current: 196 nA/um (low-Vt, L = 0.35 um) and 7.6 nA/um (standard-Vt, L = 0.15 um) against 0.44 nA/um at L = 0.18 um (one-device DC runs at ff, 1.3 V, 70 C).
- Attempt 1, the inverter pMOS at W = 2 um in the bitcell and in the layout's SIZES (`signoff run signoff/tile.toml` passes): `signoff sim signoff/inibit.toml model --corner ss` gave 11.93 ns for the read of 1 on the transistors (11.91 ns in the model) and 8.94 ns for the read of 0.
- Attempt 2, with a lower buffer threshold (low-Vt input pMOS at 1 um, input nMOS at 3 um), a low-Vt buffer pull-up stack, row driver nMOS at 3 um with a low-Vt RWL pull-up, and low-Vt pull-ups in dout: read_access at ss gave 8.92 ns (read of 0 8.90 ns) and the model bench 8.91 ns on both. It was not kept. The planted fault (the stack's enable pMOS drawn high-Vt) then left DL at 0.06 V against the keeper in the scratch deck, so the read never ended and the model would have had no figure to move. The standby bench at ff also rose to 11.9 uA from VDD and VDDA (0.86 nA a bit from VDDA), most of it in the 16 row drivers' low-Vt pull-ups.
- Attempt 3, the fix: as attempt 2, but the buffer's enable pMOS is standard-Vt at 3 um on the rail side with the low-Vt data pMOS next to DL, the RWL pull-up is standard-Vt at 4 um, and the window gate's RDEN pull-up is low-Vt (CLK to RDEN 1.16 ns from 1.49 ns). On commit 52da563 at ss, read_access gives 9.02 ns for the read of 1 and 8.35 ns for the read of 0, and the model bench 9.006 ns in the model and 9.015 ns on the transistors. With tests/faults/tsb_pullup_hvt.patch applied to a copy, read_access at ss gives 13.12 ns.
- Other rows on commit 52da563, each from `signoff sim signoff/inibit.toml BENCH --corner C`: standby at ff gives 0.857 nA a bit from VDDA and 3.82 uA from VDD and VDDA, against 0.822 nA and 1.67 uA on commit 2b702e6. The added VDD current is the off current of the new low-Vt pull-ups, and no row limits it. Power at tt is 25.6 uW. critical at ss, segment 1, reads and keeps every bit (0 wrong reads, 0 flips), and `signoff run signoff/tile.toml` passes. The wider inverter pMOS makes the pair 1 um taller (12.91 x 6.485 um, from 12.79 x 5.485 um).
- The write margin fell a little with the redrawn pair. The wider inverter pMOS adds gate load on QB, but the cause was not isolated. `signoff sim signoff/inibit.toml write_margin --corner sf,fs -j 2` gives 217.0 and 397.5 mV at sf, 0 and 70 C, and 242.8 and 287.9 mV at fs, against 232.0, 406.1, 251.4 and 298.6 mV on commit 2b702e6 (same command on a copy). The rail sag stays between 171 and 204 mV. `signoff sim signoff/inibit.toml hold_colhalf --corner sf,fs -j 3` gives a column-half hold margin of 150.0 mV (mean - 3 sigma over 50 samples, sf) at worst. The mismatch runs of the write margin were not repeated.

## make mc sampled only the column-half hold

- Seen in: `make mc CORNER=fs SAMPLES=50`. Its log named only hold_colhalf a mismatch run. runs/mc_fs.md of commit b37d147 gave the write margin at fs as 251 and 299 mV, the nominal figures, and the datasheet called them 50 samples.
- Cause: `signoff sim --samples N` samples only the rows that have samples, and in signoff/inibit.toml only the column-half hold row has any. The write trip and the margins bench ran once each.
- Fix: runs/mc.toml includes the project's configuration and adds sampled rows for the write margin at 0 and 70 C and for the unselected and row-half-selected hold margins. make mc runs it.
- Result, on the present cell (the read port widened for the read access): at fs, 1.1 V, 0 C, mean 234.5 mV, sigma 38.3 mV, mean - 3 sigma 119.5 mV, lowest of 50 samples 137.5 mV; at 70 C mean - 3 sigma 161.7 mV (runs/mc_fs.md). The 0 C figure misses the 120 mV the design aims at for mismatch by 0.5 mV. No attempt to recover it has been made yet, and it stands on signoff/pending.

## The write margin's mismatch aim at fs missed after the read port was widened

- Seen in: `make mc CORNER=fs SAMPLES=50` on the old pair, with the read port's inverter pMOS at 2 um: mean - 3 sigma of the write margin at fs, 1.1 V, 0 C was 119.5 mV against the 120 mV aimed at (lowest sample 137.5 mV).
- Cause, isolated on a copy with only that pMOS back at 1 um (schematic and layout sizes, GDS redrawn, `signoff sim signoff/inibit.toml write_margin --corner fs --at temp=0,70` on both): 251.4 and 298.6 mV at 0 and 70 C against 242.8 and 287.9 mV with 2 um, sag 183.1 and 197.9 mV against 173.5 and 188.2 mV. The width alone accounts for the whole drop. Its gate load on QB slows the flip inside the write window, and writing 1 is the worse side.
- Attempts, screened on the schematic and recorded in runs/sizing_fs.md: longer pull-ups (L = 0.30 and 0.35 um) gave 2 mV at 0 C and cost margin at sf and at tt, 0.9 V. A wider row write access (W = 1.4 um) gave 9 to 15 mV and 31 to 34 mV more sag. Wider pull-downs lowered the margin. A wider column access gave the most, since it is the weaker device of the series path that pulls QB down.
- On the redrawn pair the same attempts were run extracted (`signoff sim signoff/inibit.toml write_margin --corner fs`): with the column access at 0.42 um the pair gave 225.6 and 255.7 mV, pull-ups at L = 0.30 um 227.7 and 264.3 mV with the sag down to 100.4 mV, at L = 0.35 um 227.7 and 268.6 mV with the sag at 94.3 mV (under its row), and the row write access at 1.4 um 238.5 and 272.9 mV but 0.18 um more height for the pad that has to clear its gates.
- Fix: the column access devices go to W = 0.5 um, in the schematic and the drawn pair. On the extracted pair fs gives 244.9 and 277.2 mV at 0 and 70 C, and sf 240.6 and 403.9 mV. The mismatch figures are in runs/mc_fs.md and runs/mc_sf.md.

## The redrawn pair lost most of its rail sag

- Seen in: write_margin at fs on the first cut of the redrawn pair. The sag fell from 173.5 and 188.2 mV at 0 and 70 C to 103.9 and 117.1 mV, close to the 100 mV floor of its row. The old generator under the new pair gives the same figures (103.6 and 116.7 mV), so the generator's redraw did not cause it.
- Cause, not fully isolated: the schematic pair sags 115.8 and 135.9 mV, so the old drawing added 32 to 59 mV through its wiring. In the old pair the VDDM columns ran beside CWL with 0.40 fF a pair (runs/recovery.md); in the new one the CWL and write bitline columns sit apart from them.
- Outcome: longer pull-ups were not taken, because they lowered the sag further (94.3 mV at L = 0.35 um). With the 0.5 um column access the sag is 104.6 and 117.9 mV at fs and 105.7 and 114.6 mV at sf, inside the 100 to 250 mV of its row, and the write margin no longer needs a deep sag at fs.
- Isolated later, on scratch copies of the write_margin deck at fs, 1.1 V, 0 C: with every X and XB of the 15 half-selected rows started equal to its cell instead of opposite, the sag of a write at full swing is 0.78 mV with the assist and 0.72 mV with the switches held on, against 104.6 and 44.4 mV. Nearly all of the sag is therefore the charge that the half-selected Q and QB nodes lose to their X and XB nodes when CWL rises, which the cells' pull-ups then draw from the rail. The switch-off itself draws almost nothing. It turns the 44.4 mV that this charge drops across the closed switch into a 104.6 mV fall of the floating rail, 60.2 mV more. On the old pair (commit 7d18450, same runs) the sag was 173.5 mV with the assist and 68.2 mV held on, 105.3 mV from the switch-off. The dense pair's extraction gives X 0.56 fF and XB 1.41 fF of wiring against 1.37 and 2.17 fF on the old pair, and its rail 1.07 fF a cell against 1.68 fF, so the shared charge fell more than the rail's capacitance did.
- The sag row is met nominally. Under mismatch the sag's lowest sample was 89.3 mV over 200 samples at fs, 0 C (runs/mc_fs.md) and 103.9 mV over 100 samples at sf, 0 C (runs/mc_sf.md), against 104.6 and 105.7 mV nominal.

## The write margin was measured over the background that helps the write

- Seen in: the scratch runs above. With the column's X and XB nodes equal to their cells, the rail barely drops, and the write margin at fs, 1.1 V, 0 C was 212.7 mV (199.8 mV with the switches held on) against the 244.9 mV that write_margin reported over its loaded background.
- Cause: write_margin started every half-selected row with X and XB opposite to its cell, the background that sags the rail most. That is the worst case for the hold of the half-selected cells and for the sag's ceiling, but the best case for the selected cell's write, since a deeper sag weakens the pull-up that the write must overcome.
- Fix: write_margin bisects over both backgrounds (the deck's xshare = 1 and 0) and reports the worse. In CI on 276c3d2 wm_mv fell from 244.9 to 212.7 mV at fs, 0 C, now the row's worst, and from 240.6 to 238.5 mV at sf, 0 C. The sag stays that of the loaded background. hold_colhalf keeps the loaded background, its worst.

## First cuts of the dense pair failed Magic's rules

- Seen in: `signoff run signoff/tile.toml --only drc,lvs` on the first drawings of layout/pair.py.
- Causes and fixes: Magic asks 0.235 um from a poly contact to p diffusion (0.19 um to n diffusion), so the p row sits 0.32 um above the QB pads. A contact at the end of a p strip needs 0.06 um of diffusion in one direction, so strips end 0.145 um past their last contact. The substrate tap butted between the two n strips must be 0.29 um long, 0.3 um from each nMOS gate and 0.125 um from the corner of a diffusion it does not butt, so it steps up to the taller write access diffusion 0.125 um in from the read strip. A gate pad beside a neighbour at 0.46 um needs to step off its gate, which the pads of the column and row write access now do. The pull-up gate of 0.25 um first overlapped the 0.15 um pull-down gate in the n row and made a bent transistor (LVS read W = 0.465 um).
- The area figure first read 35.4 um2 for a 34.0 um2 box, because met2 columns drawn as lines with half-width ends and rail contacts stuck out of the box. Columns are now drawn edge to edge, and the rail contacts sit inside it.
- When the tile mirrored the pair in y, rail contacts 0.115 um from the edge met their mirror images, the read pMOS gates ended 0.04 um from the top edge, and the p implant stopped short of it. The rail contacts moved to 0.18 um from the edge, the p implant runs to the edge and the box grew to 3.365 um, which keeps 0.21 um between the gates and their mirrors.

## A fresh make flow overwrote the controller's Verilog

- Seen in: `make flow` on a clean tree, which stopped in OpenROAD's synth_odb step with a syntax error on line 1 of the netlist.
- Cause: the netlist rule in mk/ctrl.mk builds two targets and wrote its SPICE to `$@`. On a fresh tree `make flow` asked for the Verilog, so `$@` was build/inibit_ctrl.v and the SPICE replaced the Verilog that Yosys had just written.
- Fix: the rule writes build/inibit_ctrl.spice by name.

## setup_hold below the supply range at sf, 1.0 V, 0 C

- Seen in: setup_hold at sf on the routed controller of the resized die, in its 1.0 V, 0 C case: 8 wrong writes and 8 wrong reads, no flips (16 errors; 24 on the old routed controller). The specification's range starts at 1.1 V, where the same corner and the sf, 1.1 V, 0 C crossing give 0 errors, and no row runs sf at 1.0 V.
- Cause: no write window opened. WR comes from the kit's nor3b_1, whose pull-up is three high-Vt pMOS in series; it rose 16 ns after the latched inputs at 1.0 V against 3.5 ns at 1.1 V, so WR was still low at CLK rise. The bench's CLK buffer also trails the data buffers by about 2.3 ns at 1.0 V.
- Not mended: standard-Vt hand cells for the read and write flags would remove the first cause.

## CI over its CPU budget on the dense pair

- Seen in: `.ci/run` on a clean clone of commit a792229 with an empty HOME and nothing else running: SIGNOFF PASS for both configurations in 2579 s, but 215.7 CPU-minutes against the 200 that CI may take. A first run on d49736b, made while a niced mismatch run shared the machine, gave 215.3.
- Every bench grew against the old pair's run on 711f183 (189.1 CPU-minutes): critical 60.0 from 47.9, checkerboard 64.6 from 61.0, hold_colhalf 29.4 from 24.2, model 16.1 from 13.5, setup_hold 14.0 from 12.9.
- Cause, from one segment of critical timed on the netlists of both pairs (runs/simulator_settings.md): the dense pair's extraction holds 26 kit MOSFETs against 22, because the read pMOS and each row write access device are drawn in two fingers. That is 512 more in the array and 2560 more equations, and each iteration's device evaluation took 11 to 13% longer, with the same time steps and iterations. hold_colhalf spent half of every run solving the static column at each point of its butterfly ramps.
- Tried and not taken: merging each device's fingers into one device of their total width saved about 5%, but it raised read access at ss by 1.7% and the write margin at fs, 0 C by 15 mV, since one wide device is not two narrow fingers to the kit's binned models.
- Fix: critical and checkerboard run a relative tolerance of 2e-3 (17% less at tt and 8% at ss, the same states at every check), hold_colhalf runs its butterflies on a circuit of the lone cell (6.6 s a run against 14.9 s), and power runs the trapezoidal method with bypass (40% less, 1.5% more power), each validated in runs/simulator_settings.md.
- Result: `.ci/run` on a clean clone of 276c3d2 took 2122 s and 166.0 CPU-minutes in all (checkerboard 52.6, critical 43.7, model 14.2, setup_hold 11.9, hold_colhalf 11.3, write_margin 8.4 with its doubled trials, the faults 10.1, power 4.1). A second run on 1d519e6, the same benches, took 2323 s and 177.1 CPU-minutes with every figure equal, so runs of one tree differ by about 7% here. The row left signoff/pending.

## The lone cell's circuit did not load

- Seen in: the first runs of hold_colhalf with its butterflies on a second circuit. A nominal run made by hand worked, but every mismatch sample under signoff stopped with "unknown subckt ... inibit_bitcell", and an earlier cut wrote an empty circuit.
- Causes: signoff writes into a run's cells.spice only the cells that the deck places, and the column deck no longer places a lone bitcell. The hand run had used a cells.spice from before the change. The earlier cut built the circuit with sed inside ngspice's `shell`, where ngspice took the `$` of the pattern as one of its own variables.
- Fix: tools/lone_cell.py writes the circuit, the run's header followed by the bitcell's schematic by path and benches/butterfly.inc, and fails on a deck without the header's end or a missing file, so ngspice then stops on the missing circuit.

## Assembling the array block

- RBL left the column wordline driver out. The block script drew RBL's met2 line in two pieces, from the write driver's bottom up to the rows and from the buffer's top to the driver's bottom, which it took for the driver's top, so the line covered 0.02 um of the 2.485 um driver. It was seen in a reading of layout/array_block.py before the first LVS run, and the line is now one piece from inside the buffer up to the rows.
- Two vias at one spot. In the first DRC of the block on stand-in leaves, KLayout found via.2 at the supply spines where two leaves share a rail across their edge (the write driver's and the column wordline driver's VDD, the column wordline driver's and the buffer's VSS), since each leaf's half rail got its own via. The block script now merges rails that touch before it drops the spine's vias.
- The write driver's p and n implants stopped 0.125 um above its bottom edge, where the column wordline driver keeps its own 0.19 um (half the implant spacing) below its top. A DRC of the two stacked showed it before the block was built, and the write driver's p row moved up, which set part of its 3.215 um height.
- The tristate buffer's RBL met2 ran 0.07 um past its top edge into the driver above, so signoff gave its area as 32.548 um2 for a 5.15 x 6.25 um box (32.19 um2) in the first CI run of the block. The line now ends at the edge, where the block's RBL line overlaps it.

## The tristate buffer's fault passed once the buffer was drawn

- Seen in: the first CI run of the drawn block (commit 153e851). The planted fault that makes the buffer's enable pMOS high-Vt gave read access of 9.9858 ns at ss against the 10 ns limit, so neither read_access nor the model's row caught it.
- Cause: the drawn buffer lost its wire estimates (16 fF on each data line), and its leaf netlist holds only its own share of DL, so the leaf benches read 0.1 ns faster than before and the fault's read fell 14 ps under the limit.
- Tried: making the whole pull-up stack high-Vt, or the data pMOS standard-Vt, in schematic and layout. Both stop the read of 1 altogether at ss (Q stays low, the keeper wins), which signoff takes as an error of the run and not as a caught fault. Narrowing the enable pMOS in the layout script broke the strip's LVS and was dropped.
- Fix: the macro level adds each data line's wire as the extracted block measures it (3.7 fF a bit over the four buffers' shares), and the model's stage decks load their data lines alike. The fault is the enable pMOS high-Vt again, and it reads in 10.443 ns on read_access and 10.373 ns on the model at ss (scratch runs on commit 4f95308 with the patch applied).

## CI's CPU time with the drawn column periphery

- Seen in: the first CI run of the drawn block (commit 153e851): 251.7 CPU-minutes in signoff's runs against 170.6 on 1d519e6, with every bench longer (critical 70.3 from 45.6, checkerboard 78.1 from 56.7, write_margin 14.3 from 7.8). Its pytest step, which simulates nothing, took 47.9 s against 29.7 and 35.6 s before, so much of the rise was a slow machine. A second run (b9e8153) gave 194.2 in signoff's runs before it stopped on the tristate buffer's faults.
- Cause, measured apart from the machine: the extracted write driver, column wordline driver and tristate buffer hold 128 more kit MOSFETs than their schematics (their wide devices are drawn in fingers), which made one segment of critical 9% longer (342.8 against 314.1 s), and the array block adds its own checks and row.
- Tried and not taken: a 2 ns step limit for read_access (the access time moved by 3%), and the trapezoidal method for write_margin (the sag came within 1 mV of its row's floor) and for hold_colhalf (10% for a margin that moved up). runs/simulator_settings.md has the figures.
- Fix: the rail sag's row has its own bench, write_margin's first trial alone, so the generator's fault runs no bisection (0.5 CPU-minutes against 7.6). setup_hold and array_write take the tolerances of the pattern decks, hold_colhalf's column writes a 0.25 ns step limit, and the model's macro read device bypass, each validated.
- Result: CI on a clean clone of 4f95308 took 2423 s and 175.9 CPU-minutes in all, SIGNOFF PASS for both configurations.
