* dulfe power: EN high, average supply current over a quiet 20 us transient, plus the
* reference input's power (|V(IREF)| * 5 uA, counted on top of VDD's share, conservatively).
* Standby (EN low) current is recorded as standby_ua; no row judges it.
* Start: the end of the run's own wake-up (benches/wake.inc with from_wake), checked; the
* figures print as failed without it.
.param ileak=100p
.include detector.sp
xdut in out en iref vdd vss dulfe
.control
set from_wake
.endc
.include wake.inc
.save v(out) v(iref) v(vdd) i(vdd) v(xdut.vbl)
.control
if $op_good = 0
  echo "power_mw = failed"
  quit
end
tran 10n 20u
meas tran idd avg i(vdd) from=2u to=20u
meas tran viref avg v(iref) from=2u to=20u
let vsup = v(vdd)[0]
let supply_ua = -idd * 1e6
let power_mw = (vsup * (-idd) + abs(viref) * 5e-6) * 1000
print supply_ua power_mw
* standby: the wake-up's first point, the EN-low operating point (a transient one where
* Newton fails there), not a settled standby
setplot $wake_plot
let standby_ua = i(vdd)[0] * -1e6
print standby_ua
echo "cpu: run ends"
rusage totalcputime
.endc
.end
