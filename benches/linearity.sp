* dulfe linearity: seven charges 0.5, 1, 2, 5, 10, 20, 50 fC, 60 us apart, rising order.
* Each peak is taken above the baseline just before its charge; tools/inl.py fits the
* best straight line through the seven (Q, peak) points (post step).
* Start: the end of the run's own wake-up (benches/wake.inc with from_wake), checked; the
* figures print as failed without it.
.param ileak=100p
.include detector.sp
xdut in out en iref vdd vss dulfe
.control
set from_wake
.endc
.include wake.inc
iq1 in 0 pulse(0 {0.5f/25n} {5u+tq} 5n 5n 20n 1)
iq2 in 0 pulse(0 {1f/25n} {65u+tq} 5n 5n 20n 1)
iq3 in 0 pulse(0 {2f/25n} {125u+tq} 5n 5n 20n 1)
iq4 in 0 pulse(0 {5f/25n} {185u+tq} 5n 5n 20n 1)
iq5 in 0 pulse(0 {10f/25n} {245u+tq} 5n 5n 20n 1)
iq6 in 0 pulse(0 {20f/25n} {305u+tq} 5n 5n 20n 1)
iq7 in 0 pulse(0 {50f/25n} {365u+tq} 5n 5n 20n 1)
.save v(out) v(xdut.csaout) v(xdut.vbl)
.control
if $op_good = 0
  quit
end
tran 10n 405u 0 100n
echo "# Q_fC PEAK_V, one line per charge" > peaks.txt
let charges = vector(7)
let charges[0] = 0.5
let charges[1] = 1
let charges[2] = 2
let charges[3] = 5
let charges[4] = 10
let charges[5] = 20
let charges[6] = 50
let k = 0
while k < 7
  let t0 = 5u + 60u * k
  let tb1 = t0 - 2u
  let tp1 = t0 + 40u
  let tc1 = t0 + 1u
  let q = charges[k]
  meas tran base avg v(out) from=$&tb1 to=$&t0
  meas tran pk max v(out) from=$&t0 to=$&tp1
  meas tran cbase avg v(xdut.csaout) from=$&tb1 to=$&t0
  meas tran cpk max v(xdut.csaout) from=$&t0 to=$&tc1
  let rise = pk - base
  if cpk - cbase < 0.5 * q * 1e-15 / 150e-15
    echo "rise check failed: CSAOUT did not rise at $&q fC; the point is written as -1 V, which inl.py refuses"
    let rise = -1
  end
  if rise < q * 0.010
    echo "rise check failed: OUT did not rise at $&q fC; inl.py refuses a peak that is not positive"
  end
  echo "$&q $&rise" >> peaks.txt
  let k = k + 1
end
echo "cpu: run ends"
rusage totalcputime
.endc
.end
