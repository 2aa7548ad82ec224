inibit rail sag: the column's rail drop in a full-swing write of each value over the loaded background
.param wval=0
.param assist=1

.include column.inc

.option method=gear
.tran 20p 48n 0 0.1n

.control
set noaskquit
* the same run as write_margin's first trial of each value over the loaded background, the deepest sag
alterparam xshare = 1
foreach value 0 1
  alterparam wval = $value
  reset
  if $value = 0
    set rail = vddm1_0
  else
    set rail = vddm2_0
  end
  alter vlow dc = 0
  run
  meas tran vsup find v(vdd) at=1n
  meas tran vrail min v($rail) from=20n to=40n
  let sag = 1000 * (vsup - vrail)
  set sag$value = "$&sag"
end
let sag_mv = max($sag0, $sag1)
print sag_mv
* without quit, batch mode runs the .tran line once more after this block
quit
.endc
.end
