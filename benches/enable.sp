* dulfe enable: from the EN-low operating point, EN rises (1 kohm, 1 ns edge) at 10 us and
* the output baseline is watched for 20 ms, at 10 pA and at 10 nA of leakage (DR6).
* settled = 1 when OUT is within 1% of full scale (10 mV) of its EN-high operating point
* over the last 1 ms before 20 ms after EN rises; printed once per leakage. The deck wakes
* the channel as the chip does and takes no DC first guess for the EN-high state, so that
* state is taken as OUT at 30 ms after EN rose, checked to lie within 50 mV of VBL and to
* move by less than 1 mV over its last 2 ms (else settled = 0).
.param ileak=10p
.include detector.sp
xdut in out en iref vdd vss dulfe
ven en_drv 0 pulse(0 {vdd} 10u 1n 1n 1 2)
.save v(out) v(in) v(vdd) i(vdd) v(xdut.vbl)
.control
foreach leak 10p 10n
  alter ileak dc = $leak
  let vsup = 0
  op
  let vsup = v(vdd)
  let standby_ua = i(vdd) * -1e6
  print standby_ua
  let in_low = v(in)
  print in_low
  tran 1u 30.02m 0 5u
  meas tran out_op find v(out) at=30.01m
  meas tran out_28 find v(out) at=28.01m
  meas tran vbl_op find v(xdut.vbl) at=30.01m
  meas tran vhi max v(out) from=19.01m to=20.01m
  meas tran vlo min v(out) from=19.01m to=20.01m
  let dev = abs(vhi - out_op)
  if abs(vlo - out_op) > dev
    let dev = abs(vlo - out_op)
  end
  let settle_error_mv = dev * 1000
  print settle_error_mv out_op vbl_op
  let settled = 0
  if dev < 0.010
    let settled = 1
  end
  if abs(out_op - vbl_op) > 0.05 | abs(out_op - out_28) > 0.001
    echo "not settled: OUT $&out_op V is not still at VBL $&vbl_op V even 30 ms after EN rose"
    let settled = 0
  end
  print settled
end
.endc
.end
