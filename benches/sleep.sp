ocotillo_pa power-down and idle current, every code, carrier static and running
* ------------------------------------------------------------------------------
* sleep.sp : supply current asleep, and idle with en and sleep low
* ------------------------------------------------------------------------------
* Each current is read from the end of a transient, not from an operating
* point, and is the sum of the three supplies as a magnitude. While idle the
* snubber is on, so its series MIM must keep the feed current out of it.
.include ../cells/ocotillo_pa.spice
.include ../network/feed.spice
.include ../network/pad.spice
.include ../network/tank.spice
.include ../network/lmatch.spice
.include ../network/loads.spice
.include pa_bench.spice

* Gear integration, because trapezoidal steps of 1 ns ring on the watchdog
* RC nodes and read as a false 0.8 uA.
.options method=gear

.control
set num_threads=1
let worst = 0 * vector(2)
let best = 0 * vector(2) + 1

* en never rises; one carrier pulse, then static at the stuck level
alterparam cycles=1
alterparam on1=1

foreach state 1 0
  alterparam asleep=$state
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
      echo "* asleep $state carrier $level code $code: $&idd A"
      if idd > worst[$state]
        let worst[$state] = idd
      end
      if idd < best[$state]
        let best[$state] = idd
      end
    end
  end
end

* asleep with the carrier running, code 4
alterparam cycles=1e9
alterparam asleep=1
alterparam stuck=0
alterparam b0=0
alterparam b1=0
alterparam b2=1
reset
save i(vbuf) i(vdrv) i(vpa)
tran 5p 100n 0 5p

* Each supply is averaged over the last 20 whole carrier periods before its
* magnitude is taken, so the charge that the carrier edges couple into a rail
* and draw back within a period cancels, and no supply offsets another. The
* period is the carrier source's own, from pa_bench.spice.
let period = 2.4783891e-9
let window_start = 20 * period
let window_stop = 40 * period
meas tran run_buf avg i(vbuf) from=$&window_start to=$&window_stop
meas tran run_drv avg i(vdrv) from=$&window_start to=$&window_stop
meas tran run_pa  avg i(vpa)  from=$&window_start to=$&window_stop
let sleep_running_ua = (abs(run_buf) + abs(run_drv) + abs(run_pa)) * 1e6

let idd_ua = worst[1] * 1e6
let idd_best_ua = best[1] * 1e6
let idle_ua = worst[0] * 1e6
let idle_best_ua = best[0] * 1e6
echo "idd_ua = $&idd_ua"
echo "idd_best_ua = $&idd_best_ua"
echo "idle_ua = $&idle_ua"
echo "idle_best_ua = $&idle_best_ua"
echo "sleep_running_ua = $&sleep_running_ua"
.endc
.end
