inibit write margin: transient write trip of one full column, bisected on the low write bitline
.param wval=0
.param assist=1

.include column.inc

.option method=gear
.tran 20p 48n 0 0.1n

.control
set noaskquit
* The loaded background (xshare = 1) gives the deepest sag, which helps the write, so every trial is
* also made over the quiet one (xshare = 0), and the margin is the worse of the two.
foreach background 1 0
alterparam xshare = $background
foreach value 0 1
  alterparam wval = $value
  reset
  if $value = 0
    set rail = vddm1_0
    set trials = trials0.txt
    set quiet = quiet0.txt
  else
    set rail = vddm2_0
    set trials = trials1.txt
    set quiet = quiet1.txt
  end
  if $background = 0
    set trials = $quiet
  end
  let held = 1 - $value
  set held = "$&held"
  shell rm -f $trials

  * trial 0 at full swing gives the rail sag, trial 1 at half supply must fail, then bisection
  set lo = 0
  foreach step 0 1 2 3 4 5 6 7 8 9
    if $step = 0
      set level = 0
    end
    if $step = 1
      set level = $hi
    end
    if $step > 1
      let middle = ($lo + $hi) / 2
      set level = "$&middle"
    end
    alter vlow dc = $level
    run
    if $step = 0
      meas tran vsup find v(vdd) at=1n
      meas tran vrail min v($rail) from=20n to=40n
      let sag = 1000 * (vsup - vrail)
      let half = vsup / 2
      if $background = 1
        set sag$value = "$&sag"
      end
      set vhalf = "$&half"
      set hi = "$&half"
    end
    meas tran qend find v(xp15.q0) at=47n
    meas tran qbend find v(xp15.qb0) at=47n
    * a trial that upsets another cell of the column or the row is no successful write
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
    meas tran rowhalf find v(xp15.q1) at=47n
    let disturbed = ((hold0 gt $vhalf) ne $held) + ((hold1 gt $vhalf) ne $held) + ((hold2 gt $vhalf) ne $held) + ((hold3 gt $vhalf) ne $held) + ((hold4 gt $vhalf) ne $held)
    let disturbed = disturbed + ((hold5 gt $vhalf) ne $held) + ((hold6 gt $vhalf) ne $held) + ((hold7 gt $vhalf) ne $held) + ((hold8 gt $vhalf) ne $held) + ((hold9 gt $vhalf) ne $held)
    let disturbed = disturbed + ((hold10 gt $vhalf) ne $held) + ((hold11 gt $vhalf) ne $held) + ((hold12 gt $vhalf) ne $held) + ((hold13 gt $vhalf) ne $held) + ((hold14 gt $vhalf) ne $held)
    let disturbed = disturbed + ((rowhalf gt $vhalf) ne $value)
    echo "$level $&qend $&qbend $&disturbed" >> $trials
    if $value = 0
      let ok = (qend lt $vhalf) and (qbend gt $vhalf) and (disturbed eq 0)
    else
      let ok = (qend gt $vhalf) and (qbend lt $vhalf) and (disturbed eq 0)
    end
    if $step > 1
      if ok
        set lo = $level
      else
        set hi = $level
      end
    end
  end
end
end
let sag_mv = max($sag0, $sag1)
print sag_mv
* without quit, batch mode runs the .tran line once more after this block
quit
.endc
.end
