* dulfe bench operating point: Newton's point from the run's own wake-up
* Included by every bench of the whole channel after detector.sp, with the channel as xdut.
* Newton from ngspice's own start fails on the EN-high channel (tt, ss and ff, -40..85 C
* tried; docs/design-notes.md, channel item 12), so it runs only where a bench sets
* newton_first. The wake-up runs from the EN-low point for 10 ms (wake_stop);
* the state at the end becomes .nodeset values (alterparam, then reset: same corner,
* temperature, leakage and mismatch sample) and Newton's point is taken from that guess.
* The wake-up: EN-low point from a 3 ms transient with a 1 ms supply ramp, 1 ns EN edge
* (ran through at tt, ss and ff, -40 and 85 C). There is no retry: a stopped wake-up voids
* the run in the sign-off anyway, and a failed check after a whole wake-up is a result.
* Only node names are committed
* (benches/wake_nodes.inc, generated), never a value. $op_good = 1 only with OUT within
* 20 mV of VBL and V1 inside ICONf1's range; the benches print their figures as failed
* otherwise. A bench that loops over leakages wraps this block in its foreach. A bench
* may set wake_stop (the wake-up's length) before it; $wake_plot then names the wake-up,
* whose first point is its EN-low operating point.

.param en0=1 guess=0 ten=1n

* ENABLE: high throughout (en0 = 1), or low until 10 us (en0 = 0, the wake-up)
ven en_drv 0 pwl(0 {vdd*en0} 10u {vdd*en0} {10u+ten} {vdd})

* STEP HOLD: edges every 50 ns for 10 us after EN rises keep the solver's step short
* there (a wake-up with 2 us steps stopped at the edge at tt and ss; docs/design-notes.md)
vstep tstep 0 pulse(0 1 {10u+ten} 1n 1n 49n 100n 100)
rstep tstep 0 1meg

.control
* no transient fallback: a failed Newton point lands far from VBL (traps.md)
optran 1 1 1 1e-15 1e-13 0
let op_ok = 0
set wake_t = 10m
if $?wake_stop
  set wake_t = $wake_stop
end
set first_pass = 1
if $?newton_first
  set first_pass = 0
end
set wake_collect = 0
foreach pass 0 1
  if op_ok = 0 & $pass >= $first_pass
    set wake_collect = 0
    set try_newton = 1
    if $pass >= 1
      * WAKE-UP FROM EN LOW
      alterparam en0 = 0
      alterparam guess = 0
      reset
      * the EN-low point may come from a transient: it only starts the wake-up
      optran 1 1 1 1u 3m 1m
      tran 5u $wake_t 0 2u
      set wake_plot = $curplot
      optran 1 1 1 1e-15 1e-13 0
      let nlast = length(time) - 1
      let wake_end = $wake_t
      if time[nlast] < 0.999 * wake_end
        echo "wake-up stopped early"
        set try_newton = 0
      else
        set wake_collect = 1
      end
    end
.endc
.include wake_nodes.inc
.control
    if $try_newton = 1
      if $pass >= 1
        let wake_out_mv = (v(out)[nlast] - v(xdut.vbl)[nlast]) * 1000
        print wake_out_mv
        alterparam guess = 1
      else
        alterparam guess = 0
      end
      * NEWTON'S POINT, EN HIGH
      alterparam en0 = 1
      reset
      op
      let op_out_mv = (v(out) - v(xdut.vbl)) * 1000
      let op_v1_mv = (v(xdut.xshaper.v1) - v(xdut.xshaper.xcore.vr1)) * 1000
      echo "operating point from pass $pass:"
      print op_out_mv op_v1_mv
      let op_ok = 1
      if v(xdut.vbl) < 0.5
        echo "operating point check failed: VBL is not up (no DC solution)"
        let op_ok = 0
      end
      if abs(op_out_mv) > 20
        echo "operating point check failed: OUT $&op_out_mv mV from VBL"
        let op_ok = 0
      end
      if op_v1_mv > 15 | op_v1_mv < -100
        echo "operating point check failed: V1 $&op_v1_mv mV from VR1, outside ICONf1's range"
        let op_ok = 0
      end
    end
  end
end
set op_good = 0
if op_ok = 1
  set op_good = 1
end
.endc
