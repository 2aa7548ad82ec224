inibit column-half-select hold: real write into a column of worst data, then the butterfly on the sagged rail
.param wval=0
.param assist=1

.include column.inc

.option method=gear

.control
set noaskquit
set wr_singlescale
set flipcount = 0
set missedcount = 0

* WRITES
* both values written into row 15, each over 15 half-selected cells of the opposite data with X and XB opposite
foreach value 0 1
  alterparam wval = $value
  reset
  * a 0.25 ns step limit, validated against 0.1 ns in runs/simulator_settings.md
  tran 20p 48n 0 0.25n
  meas tran vsup find v(vdd) at=1n
  if $value = 0
    meas tran vrail min v(vddm1_0) from=20n to=40n
  else
    meas tran vrail min v(vddm2_0) from=20n to=40n
  end
  let sag = 1000 * (vsup - vrail)
  set sag$value = "$&sag"
  set vs = "$&vsup"
  let held = 1 - $value
  set held = "$&held"
  meas tran hold0 find v(xp0.q0) at=47n
  meas tran hold1 find v(xp1.q0) at=47n
  meas tran hold2 find v(xp2.q0) at=47n
  meas tran hold3 find v(xp3.q0) at=47n
  meas tran hold4 find v(xp4.q0) at=47n
  meas tran hold5 find v(xp5.q0) at=47n
  meas tran hold6 find v(xp6.q0) at=47n
  meas tran hold7 find v(xp7.q0) at=47n
  meas tran hold8 find v(xp8.q0) at=47n
  meas tran hold9 find v(xp9.q0) at=47n
  meas tran hold10 find v(xp10.q0) at=47n
  meas tran hold11 find v(xp11.q0) at=47n
  meas tran hold12 find v(xp12.q0) at=47n
  meas tran hold13 find v(xp13.q0) at=47n
  meas tran hold14 find v(xp14.q0) at=47n
  let wrong = ((hold0 gt $vs / 2) ne $held) + ((hold1 gt $vs / 2) ne $held) + ((hold2 gt $vs / 2) ne $held) + ((hold3 gt $vs / 2) ne $held) + ((hold4 gt $vs / 2) ne $held)
  let wrong = wrong + ((hold5 gt $vs / 2) ne $held) + ((hold6 gt $vs / 2) ne $held) + ((hold7 gt $vs / 2) ne $held) + ((hold8 gt $vs / 2) ne $held) + ((hold9 gt $vs / 2) ne $held)
  let wrong = wrong + ((hold10 gt $vs / 2) ne $held) + ((hold11 gt $vs / 2) ne $held) + ((hold12 gt $vs / 2) ne $held) + ((hold13 gt $vs / 2) ne $held) + ((hold14 gt $vs / 2) ne $held)
  meas tran written find v(xp15.q0) at=47n
  let missed = $missedcount + ((written gt $vs / 2) ne $value)
  set missedcount = "$&missed"
  let total = $flipcount + wrong
  set flipcount = "$&total"
end
let flips = $flipcount
let write_errors = $missedcount
print flips write_errors

* BUTTERFLIES
* one with VDDM1 at the low point of the write of 0, one with VDDM2 at that of the write of 1;
* upsets in the writes go to disturbed.txt, and any upset lowers the sample by vdd
echo "$flipcount $missedcount" > disturbed.txt
* BUTTERFLIES
* The lone cell runs as a circuit of its own, under this run's header (models, corner and seed), because
* on the column's circuit every point of the ramps solved the static column as well and took half the run.
* signoff writes only the cells that this deck places, so the bitcell's schematic is included by path.
shell python3 $ROOT/tools/lone_cell.py run.sp $ROOT/benches/butterfly.inc butterfly.cir --include $ROOT/cells/inibit_bitcell.spice
source butterfly.cir
foreach side 1 2
  alter vbvddm1 dc = $vs
  alter vbvddm2 dc = $vs
  if $side = 1
    let rail = $vs - $sag0 / 1000
    alter vbvddm1 dc = $&rail
  else
    let rail = $vs - $sag1 / 1000
    alter vbvddm2 dc = $&rail
  end
  alter rforceq = 1m
  alter rforceqb = 1t
  tran 10u 10m 0 50u
  let forced = v(forceq)
  setscale forced
  wrdata butterfly_q$side v(bqb)
  alter rforceq = 1t
  alter rforceqb = 1m
  tran 10u 10m 0 50u
  let forced = v(forceqb)
  setscale forced
  wrdata butterfly_qb$side v(bq)
end
let sag_mv = max($sag0, $sag1)
print sag_mv
.endc
.end
