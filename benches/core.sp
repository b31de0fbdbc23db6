* shaper_core alone: A1..A3 and transistor bias around it, 5 fC-equivalent charge into SUM1, peaking time
.param qsum1=94.45f isum1=11n guess=0
.include ../spice/shaper_amp.sp

* SUPPLIES
vdd vdd 0 {vdd}
vss vss 0 0

* CORE AND AMPLIFIERS (as spice/shaper.sp wires them)
xcore sum1 sum2 sum3 v1 v2 out vbl vsr ibicon vdd vss shaper_core
xa1 sum1 vsr v1  iba1 vdd vss shaper_amp ccw=14u
xa2 sum2 vbl v2  iba2 vdd vss shaper_amp ccw=24u
xa3 sum3 vbl out iba3 vdd vss shaper_amp ccw=24u

* WIRE LOADS (spice/shaper.sp)
cw_sum1 sum1 vss 20f
cw_sum2 sum2 vss 15f
cw_sum3 sum3 vss 15f
cw_v1   v1   vss 30f
cw_v2   v2   vss 30f
cw_out  out  vss 30f

* BIAS SINKS
* one 1 uA line per pin, as bias.sp sinks them; long L keeps the copies close
* although the outputs sit about 1.5 V above the diode
ibref vdd nbias 1u
xmbd nbias nbias vss vss sg13_hv_nmos w=2u l=8u ng=1 ; reference diode
xmb1 iba1   nbias vss vss sg13_hv_nmos w=2u l=8u ng=1
xmb2 iba2   nbias vss vss sg13_hv_nmos w=2u l=8u ng=1
xmb3 iba3   nbias vss vss sg13_hv_nmos w=2u l=8u ng=1
xmb4 ibicon nbias vss vss sg13_hv_nmos w=2u l=8u ng=1

* BASELINE REFERENCE
* VBL as bias.sp makes it: 1 uA into 0.9 Mohm, through its MOS filter resistor
* (360..400 Mohm over the corners) onto C_VBL = 7.5 pF
vvbl vblsrc vss 0.9
rvbl vblsrc vbl 380meg
cvbl vbl vss 7.5p

* SUM1 SOURCE
* In the channel SUM1 is driven through Cz (19 units, 2.87 pF) from CSAOUT, a
* low-impedance node, so here Cz goes to ground beside a current pulse.
cz sum1 vss 2.87p
* 5 fC at IN is 94.45 fC at SUM1 (Cz/Cf = 18.89): 20 ns flat, 5 ns edges
iq vss sum1 pulse(0 {qsum1/25n} 5u 5n 5n 20n 1)
* The BLH's pedestal and the Mz leakage share stand in as one DC source. It
* equals ICONf1's sink at V1 = VR1, where the BLH holds the channel: 11 nA
* (10 nA, I0a/10, left V1 2 mV above VR1 at every corner at 85 C).
iidle vss sum1 {isum1}

* OUTPUT LOAD
cload out vss 2p

.control
* FIRST GUESS
* gmin stepping finds the core's point at 85 C, and nothing finds it at -40 C, so the point
* is carried down from 90 C in a DC sweep of the temperature, and its last step becomes
* the .nodeset of every net (benches/core_nodes.inc). No transient fallback: a point
* that needs it lands far from VBL and fails the checks below.
echo "cpu: start begins"
rusage totalcputime
optran 1 1 1 1e-15 1e-13 0
dc temp 90 $temp -5
let nlast = length(v(out)) - 1
set wake_collect = 1
.endc
.include core_nodes.inc
.control
set wake_collect = 0
alterparam guess = 1
reset
optran 1 1 1 1e-15 1e-13 0
echo "cpu: start ends"
rusage totalcputime
save v(out) v(v1) v(v2) v(vbl) v(sum1) v(xcore.vr1)
tran 10n 40u 0 20n

* OPERATING POINT
* A failed Newton point lands with VBL down or S1 outside ICONf1's range, and
* nothing after it means anything.
let out_offset_mv = (v(out)[0] - v(vbl)[0]) * 1000
let v1_offset_mv = (v(v1)[0] - v(xcore.vr1)[0]) * 1000
print out_offset_mv v1_offset_mv
let op_ok = 1
if v(vbl)[0] < 0.85
  echo "operating point check failed: VBL is not up"
  let op_ok = 0
end
if abs(out_offset_mv) > 50
  echo "operating point check failed: OUT $&out_offset_mv mV from VBL"
  let op_ok = 0
end
if v1_offset_mv > 15 | v1_offset_mv < -100
  echo "operating point check failed: V1 $&v1_offset_mv mV from VR1, outside ICONf1's range"
  let op_ok = 0
end
if op_ok = 0
  echo "tpeak_us = failed"
  quit
end
meas tran out_rest avg v(out) from=3u to=5u
let out_drift_mv = (out_rest - v(out)[0]) * 1000
print out_drift_mv

* MOVEMENT CHECKS
meas tran v1_base avg v(v1) from=3u to=5u
meas tran v1_min min v(v1) from=5u to=40u
meas tran v2_base avg v(v2) from=3u to=5u
meas tran v2_max max v(v2) from=5u to=40u
meas tran out_base avg v(out) from=3u to=5u
meas tran out_max max v(out) from=5u to=40u
let v1_fall_mv = (v1_base - v1_min) * 1000
let v2_rise_mv = (v2_max - v2_base) * 1000
let out_rise_mv = (out_max - out_base) * 1000
print v1_fall_mv v2_rise_mv out_rise_mv
let moved = 1
if v1_fall_mv < 10
  echo "movement check failed: V1 did not fall"
  let moved = 0
end
if v2_rise_mv < 20
  echo "movement check failed: V2 did not rise"
  let moved = 0
end
if out_rise_mv < 40
  echo "movement check failed: OUT did not rise"
  let moved = 0
end

* PEAKING TIME
* midpoint of the two crossings 0.5% below the peak: 0.1% late on this pulse shape
let level = out_base + 0.995 * (out_max - out_base)
meas tran t_up when v(out)=level rise=1 from=5u
meas tran t_down when v(out)=level fall=1 from=5u
if moved = 1
  let tpeak_us = ((t_up + t_down) / 2 - 5u) * 1e6
  print tpeak_us
else
  echo "tpeak_us = failed"
end
echo "cpu: run ends"
rusage totalcputime
.endc
.end
