* dulfe csa_loop: loop gain of the CSA feedback loop with the 5 pF detector, 100 pA.
* The channel as spice/dulfe.sp, with the loop broken between the CSA's output OUTHI and
* the source follower's gate OUTHIB by a probe (vz, iz): Middlebrook's double injection,
* Tv = -v(outhi)/v(outhib) with vz, Ti = -i(vz)/(1+i(vz)) with iz, T = 1/(1/(1+Tv)+1/(1+Ti)) - 1,
* return ratio RR = -T. phase_margin_deg = 180 + phase(RR) at the crossing of |RR| = 1, the
* phase taken in the branch (a multiple of 180 degrees) that puts RR's phase a hundredth of the
* crossover frequency below it between -180 and 0 degrees, as in a dominant-pole loop.
* Wiring: a copy of spice/dulfe.sp with the probe (tests/test_bench_wiring.py compares them).
* Operating point: benches/wake.inc.
.param ileak=100p
.include detector.sp

.subckt dulfe_csa_probe IN OUT EN IREF VDD VSS
xbias IREF EN VDD VSS VGF VCR VBL IBCSA IBSF IBA1 IBA2 IBA3 IBICON IBBLH ENI ENB bias
xcsa IN OUTHI IBCSA VDD VSS csa
xsf OUTHIB CSAOUT IN IBSF ENI VCR VDD VSS sf_buffer
xpz CSAOUT IN SUM1 VGF VDD reset_pz
xshaper SUM1 OUT VBL IBA1 IBA2 IBA3 IBICON VDD VSS shaper
xblh OUT VBL SUM1 IBBLH ENB VDD VSS blh
cw_in IN VSS 30f
cw_outhi OUTHI VSS 10f
cw_csaout CSAOUT VSS 40f
cw_sum1 SUM1 VSS 40f
cw_out OUT VSS 30f
cw_vgf VGF VSS 20f
cw_vbl VBL VSS 30f
* PROBE
vz OUTHI OUTHIB dc 0 ac 0
iz 0 OUTHIB dc 0 ac 0
.ends

xdut in out en iref vdd vss dulfe_csa_probe
.include wake.inc
.control
if $op_good = 0
  echo "phase_margin_deg = failed"
  quit
end
let outhi_v = v(xdut.outhi)
let csaout_v = v(xdut.csaout)
print outhi_v csaout_v
* the first guess's .save lines would leave the probe's nets unsaved
save all
alter @v.xdut.vz[acmag] = 1
ac dec 20 0.1 1g
let tv = -v(xdut.outhi)/v(xdut.outhib)
set plot_v = $curplot
alter @v.xdut.vz[acmag] = 0
alter @i.xdut.iz[acmag] = 1
ac dec 20 0.1 1g
let ti = -i(v.xdut.vz)/(1 + i(v.xdut.vz))
let tv2 = {$plot_v}.tv
let rr = -(1/(1/(1 + tv2) + 1/(1 + ti)) - 1)
let rr_db = db(rr)
let rr_ph = cph(rr) * 180 / pi
meas ac fc_hz when rr_db=0 fall=1
meas ac ph_c find rr_ph at=fc_hz
let dc_gain_db = rr_db[0]
let ph0 = rr_ph[0]
* margin: 180 degrees less the phase lost between the low-frequency end and the crossover
let f_lo = fc_hz / 100
set f_lo_s = "$&f_lo"
meas ac ph_lo find rr_ph at=$f_lo_s
let k180 = -floor((ph_lo + 180) / 180)
let phase_margin_deg = 180 + ph_c + 180 * k180
let crossover_mhz = fc_hz / 1e6
print dc_gain_db ph0 crossover_mhz phase_margin_deg
echo "cpu: run ends"
rusage totalcputime
.endc
.end
