* dulfe enable: from the EN-low operating point EN rises (1 kohm, 1 ns edge) at 10 us, at 10 pA
* and at 10 nA of leakage (DR6). settled = 1 when OUT stays within 1% of full scale (10 mV)
* of the EN-high operating point over the last 1 ms before 20 ms after EN rose; printed once
* per leakage. The wake-up is benches/wake.inc's (EN-low point, 1 ns edge, then
* 30 ms, of which the first 20 are judged; the rest gives Newton a closer guess), and the
* EN-high operating point is Newton's point from its end (checked: OUT at VBL, V1 in
* range). Standby current and IN are read at the wake-up's first point (EN low). The
* wake-up's second part starts 1 ms after its first, so the window is 18.01..19.01 ms there.
.param ileak=10p
.include detector.sp
xdut in out en iref vdd vss dulfe
.save i(vdd)
.control
set wake_stop = 30m
foreach leak 10p 10n
  alterparam ileak = $leak
.endc
.include wake.inc
.control
  set settled_s = 0
  if $op_good = 1
    let out_op = v(out)
    set out_op_s = "$&out_op"
    setplot $wake_plot
    let standby_ua = i(vdd)[0] * -1e6
    let in_low = v(in)[0]
    print standby_ua in_low
    setplot $wake_slow_plot
    let out_op = $out_op_s
    meas tran vhi max v(out) from=18.01m to=19.01m
    meas tran vlo min v(out) from=18.01m to=19.01m
    let dev = abs(vhi - out_op)
    if abs(vlo - out_op) > dev
      let dev = abs(vlo - out_op)
    end
    let settle_error_mv = dev * 1000
    print settle_error_mv
    if dev < 0.010
      set settled_s = 1
    end
  else
    echo "no EN-high operating point at $leak: not settled"
  end
  echo "at $leak:"
  let settled = $settled_s
  print settled
end
echo "cpu: run ends"
rusage totalcputime
.endc
.end
