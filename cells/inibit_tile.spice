.include inibit_pair.spice
.include inibit_dvdd.spice

.subckt inibit_tile WBL0 WBLB0 WBL1 WBLB1 WWL0 WWL1 RWL0 RWL1 RWLB0 RWLB1 CWL0 CWL1 CWL2 CWL3 RBL0 RBL1 RBL2 RBL3 VDDM1_0 VDDM1_1 VDDM1_2 VDDM1_3 VDDM2_0 VDDM2_1 VDDM2_2 VDDM2_3 VDD VDDA VSS

* ROW 0
xp0_0 WBL0 WBLB0 WWL0 CWL0 CWL1 RWL0 RWLB0 RBL0 RBL1 VDDM1_0 VDDM2_0 VDDM1_1 VDDM2_1 VDDA VSS inibit_pair
xp0_1 WBL1 WBLB1 WWL0 CWL2 CWL3 RWL0 RWLB0 RBL2 RBL3 VDDM1_2 VDDM2_2 VDDM1_3 VDDM2_3 VDDA VSS inibit_pair

* ROW 1
xp1_0 WBL0 WBLB0 WWL1 CWL0 CWL1 RWL1 RWLB1 RBL0 RBL1 VDDM1_0 VDDM2_0 VDDM1_1 VDDM2_1 VDDA VSS inibit_pair
xp1_1 WBL1 WBLB1 WWL1 CWL2 CWL3 RWL1 RWLB1 RBL2 RBL3 VDDM1_2 VDDM2_2 VDDM1_3 VDDM2_3 VDDA VSS inibit_pair

* COLUMN GENERATORS
xdv0 CWL0 WBL0 WBLB0 VDDM1_0 VDDM2_0 VDD VDDA VSS inibit_dvdd
xdv1 CWL1 WBL0 WBLB0 VDDM1_1 VDDM2_1 VDD VDDA VSS inibit_dvdd
xdv2 CWL2 WBL1 WBLB1 VDDM1_2 VDDM2_2 VDD VDDA VSS inibit_dvdd
xdv3 CWL3 WBL1 WBLB1 VDDM1_3 VDDM2_3 VDD VDDA VSS inibit_dvdd
.ends inibit_tile
