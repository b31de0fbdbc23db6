* dulfe bench start: the EN-low point, the run's own wake-up, and the bench's start
* Included by every bench of the whole channel after detector.sp, with the channel as xdut;
* README, "How the benches work", has the sequence. $op_good = 1 only with VBL up, OUT
* within 20 mV of VBL and V1 inside ICONf1's range at the bench's start.

.param en0=1 guess=0 tq=1

* ENABLE: high throughout (en0 = 1), or low until 10 us (en0 = 0, the wake-up)
ven en_drv 0 pwl(0 {vdd*en0} 10u {vdd*en0} {10u+1n} {vdd})

* STEP HOLD: 1 ns edges every 50 ns for 10 us after EN rises keep the step short there,
* where the bias lines and the BLH's PMOS stacks turn on; in the wake-up only. Corners
* 50 ns apart, or no hold, lost 1 to 6 of 32 tail runs at that point (design notes)
vstep tstep 0 pulse(0 1 {10u+1n+en0} 1n 1n 49n 100n 100)
rstep tstep 0 1meg

* SECOND PART HOLD: edges every 2 us for the first 300 us of the slow part only. An inner
* net of the BLH's VBL-side stack (mb3_8) can end the fast part at 0 V and come up here;
* with 10 us steps that stopped 1 of 32 tail runs with 'timestep too small' (design notes)
vhold thold 0 pulse(0 1 {1n+(1-en0)+(1-tq)} 0.2u 0.2u 0.8u 2u 150)
rhold thold 0 1meg

.control
echo "cpu: start begins"
rusage totalcputime
set wake_t = 20m
if $?wake_stop
  set wake_t = $wake_stop
end
set wake_fast = 1m
let wake_rest = $wake_t - $wake_fast
let op_ok = 0
let wake_ok = 1
set wake_collect = 0
foreach stage 1 2
  if wake_ok = 1
    set wake_collect = 0
    if $stage = 1
      * EN-LOW POINT AND FAST PART
      alterparam en0 = 0
      alterparam guess = 0
      alterparam tq = 1
      reset
      optran 0 1 0 1u 3m 1m
      tran 5u $wake_fast 0 2u
      set wake_plot = $curplot
      let part_end = $wake_fast
    else
      * SLOW PART, EN HIGH, FROM THE FAST PART'S LAST STATE
      alterparam en0 = 1
      alterparam guess = 2
      reset
      optran 1 0 0 100n 10u 0
      tran 10u $&wake_rest 0 10u
      set wake_slow_plot = $curplot
      let part_end = wake_rest
    end
    let nlast = length(time) - 1
    if time[nlast] < 0.999 * part_end
      echo "wake-up stopped early"
      let wake_ok = 0
    else
      set wake_collect = 1
    end
.endc
.include wake_nodes.inc
.control
  end
end
set wake_collect = 0
if wake_ok = 1
  let wake_out_mv = (v(out)[nlast] - v(xdut.vbl)[nlast]) * 1000
  let wake_v1_mv = (v(xdut.xshaper.v1)[nlast] - v(xdut.xshaper.xcore.vr1)[nlast]) * 1000
  print wake_out_mv wake_v1_mv
  let check_out_mv = wake_out_mv
  let check_v1_mv = wake_v1_mv
  let check_vbl = v(xdut.vbl)[nlast]
  alterparam en0 = 1
  alterparam tq = 0
  if $?from_wake
    * START FROM THE END OF THE WAKE-UP
    alterparam guess = 2
    reset
    optran 1 0 0 100n 10u 0
  else
    * NEWTON'S POINT, EN HIGH, FROM THE WOKEN STATE
    alterparam guess = 1
    reset
    optran 1 1 1 1e-15 1e-13 0
    op
    let op_out_mv = (v(out) - v(xdut.vbl)) * 1000
    let op_v1_mv = (v(xdut.xshaper.v1) - v(xdut.xshaper.xcore.vr1)) * 1000
    print op_out_mv op_v1_mv
    let check_out_mv = op_out_mv
    let check_v1_mv = op_v1_mv
    let check_vbl = v(xdut.vbl)
  end
  let op_ok = 1
  if check_vbl < 0.5
    echo "operating point check failed: VBL is not up"
    let op_ok = 0
  end
  if abs(check_out_mv) > 20
    echo "operating point check failed: OUT $&check_out_mv mV from VBL"
    let op_ok = 0
  end
  if check_v1_mv > 15 | check_v1_mv < -100
    echo "operating point check failed: V1 $&check_v1_mv mV from VR1, outside ICONf1's range"
    let op_ok = 0
  end
end
set op_good = 0
if op_ok = 1
  set op_good = 1
end
echo "cpu: start ends"
rusage totalcputime
.endc
