inibit hold margins of an unselected and a row-half-selected cell
.include ../cells/inibit_bitcell.spice

vvdda vdda 0 {vdd}
vvdd vdd 0 {vdd}

* UNSELECTED
* CWL and both wordlines off, X and XB left to the cell
xun ux uxb uq uqb 0 0 vdd urbl vdda vdda vdda 0 inibit_bitcell
rux ux 0 1t
ruxb uxb 0 1t
rurbl urbl 0 1g

* ROW-HALF-SELECTED
* WWL on with CWL off: the shared access pair holds X at WBL (0) and XB near WBLB less a threshold
xrh rx rxb rq rqb 0 0 vdd rrbl vdda vdda vdda 0 inibit_bitcell
vrx rx 0 0
vrxb rxb 0 {0.75*vdd}
rrrbl rrbl 0 1g

* FORCING TAPS
* 1 mohm forces a node, 1 tohm leaves it free
vforce force 0 0
rfuq force uq 1t
rfuqb force uqb 1t
rfrq force rq 1t
rfrqb force rqb 1t

.control
set noaskquit
set wr_singlescale
op
let top = v(vdd)
set vs = "$&top"

alter rfuq = 1m
dc vforce 0 $vs 5m
wrdata unselected_q v(uqb)
alter rfuq = 1t
alter rfuqb = 1m
dc vforce 0 $vs 5m
wrdata unselected_qb v(uq)
alter rfuqb = 1t

alter rfrq = 1m
dc vforce 0 $vs 5m
wrdata rowhalf_q v(rqb)
alter rfrq = 1t
alter rfrqb = 1m
dc vforce 0 $vs 5m
wrdata rowhalf_qb v(rq)
.endc
.end
