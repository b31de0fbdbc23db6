* dulfe tail: one 50 fC charge watched for 60 us: undershoot below the baseline and
* the residue 30 us after the charge, both as magnitudes in % of the 1 V full scale,
* and the 50 fC gain, whose spread over the samples is the matched ratios'.
* Run under mismatch by the rows' samples (the seed is signoff's, never the deck's).
* Start: the end of the run's own wake-up (benches/wake.inc with from_wake), checked; the
* figures print as failed without it.
.param ileak=100p
.include detector.sp
xdut in out en iref vdd vss dulfe
.control
set from_wake
.endc
.include wake.inc
iq in 0 pulse(0 {50f/25n} {5u+tq} 5n 5n 20n 1)
.save v(out) v(xdut.csaout) v(xdut.vbl)
.control
if $op_good = 0
  echo "undershoot_pct_fs = failed"
  echo "residue_30us_pct_fs = failed"
  echo "gain_mv_fc = failed"
  quit
end
tran 10n 65u 0 100n
meas tran base avg v(out) from=3u to=5u
meas tran pk max v(out) from=5u to=25u
meas tran cbase avg v(xdut.csaout) from=3u to=5u
meas tran cpk max v(xdut.csaout) from=5u to=6u
meas tran low min v(out) from=10u to=65u
meas tran v30 find v(out) at=35u
let rose = 1
if cpk - cbase < 0.5 * 50e-15 / 150e-15
  echo "rise check failed: CSAOUT did not rise"
  let rose = 0
end
if pk - base < 0.5
  echo "rise check failed: OUT did not rise to half its full scale"
  let rose = 0
end
let under = base - low
if under < 0
  let under = 0
end
let undershoot_pct_fs = under * 100
let residue_30us_pct_fs = abs(v30 - base) * 100
let peak_v = pk - base
let gain_mv_fc = peak_v * 1000 / 50
print peak_v
if rose = 1
  print undershoot_pct_fs residue_30us_pct_fs gain_mv_fc
else
  echo "undershoot_pct_fs = failed"
  echo "residue_30us_pct_fs = failed"
  echo "gain_mv_fc = failed"
end
echo "cpu: run ends"
rusage totalcputime
.endc
.end
