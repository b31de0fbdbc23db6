* dulfe channel: 0.5, 5 and 50 fC in one run, 5 pF / 100 pA detector (make sim)
* Prints, per charge: peak (mV above baseline), tpeak (us from the charge's arrival),
* baseline (V) and gain_mv_fc. Fails unless CSAOUT and OUT both rise (DR1, DR2).
* Start: the end of the run's own wake-up (benches/wake.inc with from_wake), checked; the
* figures print as failed without it.
.param ileak=100p
.include detector.sp
xdut in out en iref vdd vss dulfe
.control
set from_wake
.endc
.include wake.inc
* each charge: 20 ns flat with 5 ns edges, area I*25 ns, out of IN
iq1 in 0 pulse(0 {0.5f/25n} {5u+tq} 5n 5n 20n 1)
iq2 in 0 pulse(0 {5f/25n} {85u+tq} 5n 5n 20n 1)
iq3 in 0 pulse(0 {50f/25n} {165u+tq} 5n 5n 20n 1)
.save v(out) v(xdut.csaout) v(xdut.vbl)
.control
* no operating point: no pulse, so the gain is printed as 0 mV/fC, below every
* limit of the function rows (a word in its place reads as not measured)
if $op_good = 0
  echo "operating point check failed: the channel gives no pulse"
  echo "gain_mv_fc = 0"
  echo "gain_mv_fc = 0"
  echo "gain_mv_fc = 0"
  quit
end
tran 10n 245u 0 100n
let dout = deriv(v(out))
foreach k 1 2 3
  if $k = 1
    let t0 = 5u
    let q = 0.5
    set tag = q0p5
  end
  if $k = 2
    let t0 = 85u
    let q = 5
    set tag = q5
  end
  if $k = 3
    let t0 = 165u
    let q = 50
    set tag = q50
  end
  let tb1 = t0 - 2u
  let tp1 = t0 + 40u
  let tc1 = t0 + 1u
  meas tran base avg v(out) from=$&tb1 to=$&t0
  meas tran pk max v(out) from=$&t0 to=$&tp1
  meas tran cbase avg v(xdut.csaout) from=$&tb1 to=$&t0
  meas tran cpk max v(xdut.csaout) from=$&t0 to=$&tc1
  let tsearch = t0 + 1u
  meas tran tpk when dout=0 fall=1 from=$&tsearch
  let rise_out = pk - base
  let rise_csa = cpk - cbase
  let want = q * 1e-15 / 150e-15
  let rose = 1
  if rise_csa < 0.5 * want
    echo "rise check failed: CSAOUT did not rise at $tag: $&rise_csa V for an expected $&want V"
    let rose = 0
  end
  if rise_out < q * 0.010
    echo "rise check failed: OUT did not rise at $tag: $&rise_out V"
    let rose = 0
  end
  let peak_mv_$tag = rise_out * 1000
  let tpeak_us_$tag = (tpk - t0) * 1e6
  let baseline_v_$tag = base
  let gain_mv_fc = rise_out * 1000 / q
  print peak_mv_$tag tpeak_us_$tag baseline_v_$tag
  if rose = 1
    print gain_mv_fc
  else
    echo "gain_mv_fc = failed"
  end
end
echo "cpu: run ends"
rusage totalcputime
.endc
.end
