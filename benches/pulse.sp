* dulfe pulse: one 5 fC charge, 5 pF / 100 pA detector: charge gain and peaking time.
* Fails unless CSAOUT and OUT both rise (DR1, DR2).
* Start: the end of the run's own wake-up (benches/wake.inc with from_wake), checked; the
* figures print as failed without it.
.param ileak=100p qfc=5
.include detector.sp
xdut in out en iref vdd vss dulfe
.control
set from_wake
.endc
.include wake.inc
iq in 0 pulse(0 {qfc*1f/25n} {5u+tq} 5n 5n 20n 1)
.save v(out) v(xdut.csaout) v(xdut.vbl)
.control
if $op_good = 0
  echo "gain_mv_fc = failed"
  echo "tpeak_us = failed"
  quit
end
tran 10n 45u 0 100n
let dout = deriv(v(out))
meas tran base avg v(out) from=3u to=5u
meas tran pk max v(out) from=5u to=45u
meas tran cbase avg v(xdut.csaout) from=3u to=5u
meas tran cpk max v(xdut.csaout) from=5u to=6u
meas tran tpk when dout=0 fall=1 from=6u
let q = 5
let rise_out = pk - base
let csaout_step_v = cpk - cbase
let rose = 1
if csaout_step_v < 0.5 * q * 1e-15 / 150e-15
  echo "rise check failed: CSAOUT did not rise: $&csaout_step_v V"
  let rose = 0
end
if rise_out < q * 0.010
  echo "rise check failed: OUT did not rise: $&rise_out V"
  let rose = 0
end
let gain_mv_fc = rise_out * 1000 / q
let tpeak_us = (tpk - 5u) * 1e6
let baseline_v = base
print baseline_v csaout_step_v
if rose = 1
  print gain_mv_fc tpeak_us
else
  echo "gain_mv_fc = failed"
  echo "tpeak_us = failed"
end
echo "cpu: run ends"
rusage totalcputime
.endc
.end
