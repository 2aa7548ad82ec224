.include inibit_bitcell.spice

.subckt inibit_pair WBL WBLB WWL CWL0 CWL1 RWL RWLB RBL0 RBL1 VDDM1_0 VDDM2_0 VDDM1_1 VDDM2_1 VDDA VSS

* ROW WRITE ACCESS
* wider than the column access so the series pair loses less to it. W = 1 um raises the write margin at fs
* and narrows its mismatch spread; X gains only this drain, and hold_colhalf covers the charge it shares.
xwal WBL WWL X VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwar WBLB WWL XB VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* CELLS
xc0 X XB Q0 QB0 CWL0 RWL RWLB RBL0 VDDM1_0 VDDM2_0 VDDA VSS inibit_bitcell
xc1 X XB Q1 QB1 CWL1 RWL RWLB RBL1 VDDM1_1 VDDM2_1 VDDA VSS inibit_bitcell
.ends inibit_pair
