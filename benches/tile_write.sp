inibit tile write: a 0 and then a 1 written into one cell of the drawn tile while the other seven hold

* SUPPLIES
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vvddb vddb 0 {vdd}

* DRIVEN LINES
* data changes only while CWL0 is low; the write window is CWL0 and WWL0 together, 5 to 15 ns and 25 to 35 ns
vd s_d 0 pwl(0 0 20n 0 20.2n {vdd})
vdb s_db 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)
vcwl s_cwl 0 pwl(0 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0 25n 0 25.2n {vdd} 35n {vdd} 35.2n 0)
vwwl s_wwl 0 pwl(0 0 5n 0 5.2n {vdd} 15n {vdd} 15.2n 0 25n 0 25.2n {vdd} 35n {vdd} 35.2n 0)
xbd s_d 0 0 vddb vddb wbl0 sky130_fd_sc_hd__buf_2
xbdb s_db 0 0 vddb vddb wblb0 sky130_fd_sc_hd__buf_2
xbcwl s_cwl 0 0 vddb vddb cwl0 sky130_fd_sc_hd__buf_2
xbwwl s_wwl 0 0 vddb vddb wwl0 sky130_fd_sc_hd__buf_2

* TILE
* row 0, column 0 is written; the other pair's bitlines hold their last data, every read port is off
xt wbl0 wblb0 0 vdd wwl0 0 0 0 vdd vdd cwl0 0 0 0 rbl0 rbl1 rbl2 rbl3
+ vddm1_0 vddm1_1 vddm1_2 vddm1_3 vddm2_0 vddm2_1 vddm2_2 vddm2_3 vdd vdda 0 inibit_tile
crbl0 rbl0 0 1f
crbl1 rbl1 0 1f
crbl2 rbl2 0 1f
crbl3 rbl3 0 1f

* START STATE
* the column-0 cell of row 1 holds 1 too, so the first write drops the rail under a half-selected 1
.ic v(xt.xp0_0.q0)={vdd} v(xt.xp0_0.qb0)=0 v(xt.xp0_0.q1)=0 v(xt.xp0_0.qb1)={vdd}
.ic v(xt.xp0_1.q0)={vdd} v(xt.xp0_1.qb0)=0 v(xt.xp0_1.q1)=0 v(xt.xp0_1.qb1)={vdd}
.ic v(xt.xp1_0.q0)={vdd} v(xt.xp1_0.qb0)=0 v(xt.xp1_0.q1)=0 v(xt.xp1_0.qb1)={vdd}
.ic v(xt.xp1_1.q0)=0 v(xt.xp1_1.qb0)={vdd} v(xt.xp1_1.q1)={vdd} v(xt.xp1_1.qb1)=0
.ic v(xt.xp0_0.x)=0 v(xt.xp0_0.xb)={vdd} v(xt.xp1_0.x)=0 v(xt.xp1_0.xb)={vdd}
.ic v(xt.xp0_1.x)=0 v(xt.xp0_1.xb)={vdd} v(xt.xp1_1.x)=0 v(xt.xp1_1.xb)={vdd}

.option method=gear
.tran 20p 45n 0 0.1n

.control
set noaskquit
run
meas tran vsup find v(vdd) at=1n
let half = vsup / 2

* after the write of 0 (20 ns), then after the write of 1 (44 ns)
meas tran a0 find v(xt.xp0_0.q0) at=20n
meas tran a1 find v(xt.xp0_0.q1) at=20n
meas tran a2 find v(xt.xp0_1.q0) at=20n
meas tran a3 find v(xt.xp0_1.q1) at=20n
meas tran a4 find v(xt.xp1_0.q0) at=20n
meas tran a5 find v(xt.xp1_0.q1) at=20n
meas tran a6 find v(xt.xp1_1.q0) at=20n
meas tran a7 find v(xt.xp1_1.q1) at=20n
meas tran b0 find v(xt.xp0_0.q0) at=44n
meas tran b1 find v(xt.xp0_0.q1) at=44n
meas tran b2 find v(xt.xp0_1.q0) at=44n
meas tran b3 find v(xt.xp0_1.q1) at=44n
meas tran b4 find v(xt.xp1_0.q0) at=44n
meas tran b5 find v(xt.xp1_0.q1) at=44n
meas tran b6 find v(xt.xp1_1.q0) at=44n
meas tran b7 find v(xt.xp1_1.q1) at=44n
let wrong = (a0 gt half) + (a1 gt half) + (a2 lt half) + (a3 gt half) + (a4 lt half) + (a5 gt half) + (a6 gt half) + (a7 lt half)
let wrong = wrong + (b0 lt half) + (b1 gt half) + (b2 lt half) + (b3 gt half) + (b4 lt half) + (b5 gt half) + (b6 gt half) + (b7 lt half)
meas tran sag1 min v(vddm1_0) from=5n to=15n
meas tran sag2 min v(vddm2_0) from=25n to=35n
let rail1_mv = 1000 * (vsup - sag1)
let rail2_mv = 1000 * (vsup - sag2)
print rail1_mv rail2_mv
echo "errors = $&wrong"
.endc
.end
