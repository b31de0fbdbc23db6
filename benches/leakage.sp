* dulfe leakage: gain at 5 and 50 fC with 10 pA and with 10 nA of detector leakage.
* Prints gain_change_pct = |gain(10 nA) / gain(10 pA) - 1| * 100 once per charge, and
* tpeak_us of each charge at each leakage, measured as the pulse bench measures it.
* Start: the end of the run's own wake-up at each leakage (benches/wake.inc with from_wake,
* its block inside the loop).
.param ileak=10p
.include detector.sp
xdut in out en iref vdd vss dulfe
iq1 in 0 pulse(0 {5f/25n} {5u+tq} 5n 5n 20n 1)
iq2 in 0 pulse(0 {50f/25n} {85u+tq} 5n 5n 20n 1)
.save v(out) v(xdut.csaout) v(xdut.vbl)
.control
set from_wake
set rose = 1
set oppass = 1
foreach leak 10p 10n
  alterparam ileak = $leak
.endc
.include wake.inc
.control
  if $op_good = 0
    set oppass = 0
  else
    tran 10n 125u 0 100n
    let dout = deriv(v(out))
    meas tran b1 avg v(out) from=3u to=5u
    meas tran p1 max v(out) from=5u to=45u
    meas tran b2 avg v(out) from=83u to=85u
    meas tran p2 max v(out) from=85u to=125u
    meas tran c1 avg v(xdut.csaout) from=3u to=5u
    meas tran c1p max v(xdut.csaout) from=5u to=6u
    meas tran c2 avg v(xdut.csaout) from=83u to=85u
    meas tran c2p max v(xdut.csaout) from=85u to=86u
    meas tran t1 when dout=0 fall=1 from=6u
    meas tran t2 when dout=0 fall=1 from=86u
    if c1p - c1 < 0.5 * 5e-15 / 150e-15
      echo "rise check failed: CSAOUT did not rise at 5 fC, $leak"
      set rose = 0
    end
    if c2p - c2 < 0.5 * 50e-15 / 150e-15
      echo "rise check failed: CSAOUT did not rise at 50 fC, $leak"
      set rose = 0
    end
    if p1 - b1 < 0.05
      echo "rise check failed: OUT did not rise at 5 fC, $leak"
      set rose = 0
    end
    if p2 - b2 < 0.5
      echo "rise check failed: OUT did not rise at 50 fC, $leak"
      set rose = 0
    end
    let g5 = (p1 - b1) * 1000 / 5
    let g50 = (p2 - b2) * 1000 / 50
    set g5_$leak = "$&g5"
    set g50_$leak = "$&g50"
    let tp5 = (t1 - 5u) * 1e6
    let tp50 = (t2 - 85u) * 1e6
    set tp5_$leak = "$&tp5"
    set tp50_$leak = "$&tp50"
    let csaout_dc_v = c1
    echo "at $leak:"
    print g5 g50 csaout_dc_v tp5 tp50
  end
end
if $oppass = 1 & $rose = 1
  let gain_change_pct = abs($g5_10n / $g5_10p - 1) * 100
  print gain_change_pct
  let gain_change_pct = abs($g50_10n / $g50_10p - 1) * 100
  print gain_change_pct
  foreach tp $tp5_10p $tp50_10p $tp5_10n $tp50_10n
    let tpeak_us = $tp
    print tpeak_us
  end
else
  echo "gain_change_pct = failed"
  echo "gain_change_pct = failed"
  repeat 4
    echo "tpeak_us = failed"
  end
end
echo "cpu: run ends"
rusage totalcputime
.endc
.end
