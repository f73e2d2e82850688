ocotillo_pa power-down current, every code, carrier static high and low
* ------------------------------------------------------------------------------
* sleep.sp : power-down current from every supply
* ------------------------------------------------------------------------------
* Each current is read from the end of a transient, not from an operating
* point, and is the sum of the three supplies as a magnitude.
.include ../cells/ocotillo_pa.spice
.include ../network/feed.spice
.include ../network/pad.spice
.include ../network/tank.spice
.include ../network/lmatch.spice
.include ../network/loads.spice
.include pa_bench.spice

.control
set num_threads=1
let worst = 0
let best = 1

* one carrier pulse, then static at the stuck level
alterparam asleep=1
alterparam cycles=1
alterparam on1=1

foreach level 0 1
  foreach code 0 1 2 3 4 5 6 7
    let bit0 = $code % 2
    let bit1 = floor($code / 2) % 2
    let bit2 = floor($code / 4)
    alterparam stuck=$level
    alterparam b0=$&bit0
    alterparam b1=$&bit1
    alterparam b2=$&bit2
    reset
    save i(vbuf) i(vdrv) i(vpa)
    tran 1n 300n
    let total = abs(i(vbuf)) + abs(i(vdrv)) + abs(i(vpa))
    meas tran idd avg total from=250n to=300n
    echo "* carrier $level code $code: $&idd A"
    if idd > worst
      let worst = idd
    end
    if idd < best
      let best = idd
    end
  end
end

let idd_ua = worst * 1e6
let idd_best_ua = best * 1e6
echo "idd_ua = $&idd_ua"
echo "idd_best_ua = $&idd_best_ua"
.endc
.end
