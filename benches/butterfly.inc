* LONE CELL FOR THE BUTTERFLIES
* CWL on and WWL off, so X and XB float on the column access devices; its own mismatch draw
xbf bx bxb bq bqb vdd 0 vdd brbl bvddm1 bvddm2 vdda 0 inibit_bitcell
vvdd vdd 0 {vdd}
vvdda vdda 0 {vdd}
vbvddm1 bvddm1 0 {vdd}
vbvddm2 bvddm2 0 {vdd}
rbrbl brbl 0 1g

* FORCING TAPS
* 1 mohm forces a node, 1 tohm leaves it free. The butterflies are slow ramps rather than DC sweeps
* (runs/simulator_settings.md), and 10 ms keeps the lag of the subthreshold nodes under 1 mV.
vforceq forceq 0 pwl(0 0 10m {vdd})
rforceq forceq bq 1t
vforceqb forceqb 0 pwl(0 0 10m {vdd})
rforceqb forceqb bqb 1t
.option method=gear
.end
