.include inibit_bitcell.spice

.subckt inibit_pair WBL WBLB WWL CWL0 CWL1 RWL RWLB RBL0 RBL1 VDDM1_0 VDDM2_0 VDDM1_1 VDDM2_1 VDDA VSS

* ROW WRITE ACCESS
* wider than the column access so the series pair loses less to it
xwal WBL WWL X VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xwar WBLB WWL XB VSS sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68

* CELLS
xc0 X XB Q0 QB0 CWL0 RWL RWLB RBL0 VDDM1_0 VDDM2_0 VDDA VSS inibit_bitcell
xc1 X XB Q1 QB1 CWL1 RWL RWLB RBL1 VDDM1_1 VDDM2_1 VDDA VSS inibit_bitcell
.ends inibit_pair
