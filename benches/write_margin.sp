inibit write margin: transient write trip of one full column, bisected on the low write bitline
.param wval=0

.include column.inc

.option method=gear
.tran 20p 48n 0 0.1n

.control
set noaskquit
foreach value 0 1
  alterparam wval = $value
  reset
  if $value = 0
    set rail = vddm1_0
    set trials = trials0.txt
  else
    set rail = vddm2_0
    set trials = trials1.txt
  end
  shell rm -f $trials

  * full swing: the write must succeed, and its rail sag is the figure
  alter vlow dc = 0
  run
  meas tran vsup find v(vdd) at=1n
  meas tran vrail min v($rail) from=20n to=40n
  meas tran qend find v(xp15.q0) at=47n
  meas tran qbend find v(xp15.qb0) at=47n
  echo "0 $&qend $&qbend" >> $trials
  let sag = 1000 * (vsup - vrail)
  let half = vsup / 2
  set sag$value = "$&sag"
  set vhalf = "$&half"
  set lo = 0
  set hi = "$&half"

  * bisection, after a first trial at half supply that must fail
  foreach step 0 1 2 3 4 5 6 7 8
    if $step = 0
      set level = $hi
    else
      let middle = ($lo + $hi) / 2
      set level = "$&middle"
    end
    alter vlow dc = $level
    run
    meas tran qend find v(xp15.q0) at=47n
    meas tran qbend find v(xp15.qb0) at=47n
    echo "$level $&qend $&qbend" >> $trials
    if $value = 0
      let ok = (qend lt $vhalf) and (qbend gt $vhalf)
    else
      let ok = (qend gt $vhalf) and (qbend lt $vhalf)
    end
    if $step > 0
      if ok
        set lo = $level
      else
        set hi = $level
      end
    end
  end
end
let sag_mv = max($sag0, $sag1)
print sag_mv
.endc
.end
