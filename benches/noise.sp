* dulfe noise: .noise of the whole channel at OUT, 1 Hz..100 MHz, input referred to the
* charge source at IN; a 1 fC transient at the same operating point gives the peak per
* electron. tools/enc.py integrates the spectrum (post step) and adds the 100 pA leakage's
* shot noise 2qI through the same transimpedance. ENC is an estimate from .noise.
* The sparse solver is kept (KLU breaks .noise).
* Operating point: benches/wake.inc (Newton's point, checked; figures print as failed without it).
.param ileak=100p
.include detector.sp
xdut in out en iref vdd vss dulfe
.include wake.inc
iq in 0 dc 0 ac 1 pulse(0 {1f/25n} {5u+tq} 5n 5n 20n 1)
.control
if $op_good = 0
  echo "ERROR: no operating point, no noise figure"
  quit
end
tran 10n 45u 0 100n
meas tran base avg v(out) from=3u to=5u
meas tran pk max v(out) from=5u to=45u
meas tran cbase avg v(xdut.csaout) from=3u to=5u
meas tran cpk max v(xdut.csaout) from=5u to=6u
if cpk - cbase < 0.5 * 1e-15 / 150e-15
  echo "ERROR: CSAOUT did not rise"
end
let peak_1fc_v = pk - base
if peak_1fc_v < 0.010
  echo "ERROR: OUT did not rise: $&peak_1fc_v V for 1 fC"
end
print peak_1fc_v
echo "$&peak_1fc_v" > peak_1fc.txt
* the first guess's .save lines would leave .noise with nothing to save
save all
noise v(out) iq dec 20 1 100meg 1
* the spectrum: the plot before the integrated one
setplot previous
set filetype=ascii
write noise1.raw
echo "cpu: run ends"
rusage totalcputime
.endc
.end
