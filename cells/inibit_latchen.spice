.subckt inibit_latchen CLK RDENF WRENF G GB VDD VSS

* EITHER WINDOW OPEN
* minimum nMOS and a wide pMOS stack: the opening edge is the pull-up, and it drives one inverter
xwpa wa RDENF VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwpb wn WRENF wa VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwna wn RDENF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwnb wn WRENF VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives the two gates of the G stage below
xwip window wn VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xwin window wn VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* G = NOR(CLK, WINDOW)
* CLK reaches G through one gate, so the latches close well inside the hold time. The window sits
* nearest G because it falls last, under a stack that CLK has already charged.
* pMOS at 3 um: twelve pass-gate nMOS, twelve feedback pMOS and GB's inverter, on a 2-high stack
xgpa ga CLK VDD VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xgpb G window ga VDD sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* the closing edge: wide enough that a slow CLK ramp still closes the latches early
xgna G CLK VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the window never closes the latches alone while CLK is low, so minimum
xgnb G window VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* COMPLEMENT
* twelve pass-gate pMOS and twelve feedback nMOS
xbp GB G VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbn GB G VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* WIRE ESTIMATES
* both lines run past the twelve latches, about 80 um
cg G VSS 10f
cgb GB VSS 10f
.ends inibit_latchen
