* dulfe bench operating point: Newton's point, from ngspice's own start or from the wake-up
* Included by every bench of the whole channel after detector.sp, with the channel as xdut.
* Pass 0: Newton from ngspice's own start, EN high. If that point fails its check,
* pass 1: the EN-low operating point, EN rising at 10 us, 30 ms of wake-up; the
* state at its end becomes .nodeset values (alterparam, then reset: same corner,
* temperature, leakage and mismatch sample), and Newton's point is taken from that guess.
* Only node names are committed (benches/wake_nodes.inc, generated), never a value.
* $op_good = 1 only with OUT within
* 20 mV of VBL and V1 inside ICONf1's range; the benches print their figures as failed
* otherwise. A bench that loops over leakages wraps this block in its foreach. A bench may
* set wake_stop (the wake-up's length) and wake_only (no pass 0) before it; $low_plot and
* $wake_plot then name the EN-low point and the wake-up transient.

.param en0=1 guess=0 ten=1u

* ENABLE: high throughout (en0 = 1), or low until 10 us (en0 = 0, the wake-up); the
* first guess's edge is 1 us (ten), the enable bench's 1 ns
ven en_drv 0 pwl(0 {vdd*en0} 10u {vdd*en0} {10u+ten} {vdd})

.control
* no transient fallback: a failed Newton point lands far from VBL (traps.md)
optran 1 1 1 1e-15 1e-13 0
let op_ok = 0
set wake_t = 30m
if $?wake_stop
  set wake_t = $wake_stop
end
set first_pass = 0
if $?wake_only
  set first_pass = 1
end
set wake_collect = 0
foreach pass 0 1
  if op_ok = 0 & $pass >= $first_pass
    set wake_collect = 0
    if $pass = 1
      * WAKE-UP FROM EN LOW
      alterparam en0 = 0
      alterparam guess = 0
      reset
      * the EN-low point may come from a transient (1 ms): it only starts the wake-up
      optran 1 1 1 1u 1m 0
      op
      set low_plot = $curplot
      tran 5u $wake_t 0 2u
      set wake_plot = $curplot
      optran 1 1 1 1e-15 1e-13 0
      let nlast = length(time) - 1
      set wake_collect = 1
    end
.endc
.include wake_nodes.inc
.control
    if $pass = 1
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
set op_good = 0
if op_ok = 1
  set op_good = 1
end
.endc
