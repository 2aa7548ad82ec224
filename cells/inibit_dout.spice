.subckt inibit_dout DL RSTN Q VDD VSS

* SENSE AND KEEPER
* input inverter sized to drive the Q driver from the slow data line, its pMOS low-Vt for the rise of dlb at ss
xi1p dlb DL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.0 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
xi1n dlb DL VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* long keeper: holds DL between reads against leakage only; at L = 1 um its nMOS held DL at 0.5 V against a tristate buffer at ss, 0 C
xkp DL dlb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn DL dlb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=2.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* RESET
xrip rst RSTN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrin rst RSTN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdl DL rst VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* OUTPUT
* sized for a buf_2 input and 10 fF of routing, the pMOS low-Vt for the rise of Q at ss
xop Q dlb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xon Q dlb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends inibit_dout
