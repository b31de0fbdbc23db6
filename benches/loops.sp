* dulfe loops: loop gain of every feedback loop but the CSA's, 5 pF detector.
* The channel as spice/dulfe.sp and spice/shaper.sp, with four probes, each a series source
* vzK and a current injection izK at a break (Middlebrook's double injection, as in
* csa_loop.sp): K = 1..3 between each shaper amplifier's output and what it drives (the
* S2/S3 loop through ICONk runs through the A2 and A3 breaks), K = 4 between the baseline
* holder's output and SUM1, at 10 pA, 100 pA and 10 nA of leakage (DR5).
* phase_margin_deg (180 + phase(RR) at the last downward crossing of |RR| = 1, the phase
* taken in the branch that puts it between -180 and 0 degrees a hundredth of that frequency
* below) is printed once per loop and leakage.
* Wiring: copies of spice/dulfe.sp and spice/shaper.sp with the probes
* (tests/test_bench_wiring.py compares them). Operating point: benches/wake.inc, per leakage.
.param ileak=100p
.include detector.sp

.subckt shaper_loops SUM1 OUT VBL IBA1 IBA2 IBA3 IBICON VDD VSS
xcore SUM1 SUM2 SUM3 V1 V2 OUT VBL VSR IBICON VDD VSS shaper_core
xa1 SUM1 VSR V1A  IBA1 VDD VSS shaper_amp ccw=14u
xa2 SUM2 VBL V2A  IBA2 VDD VSS shaper_amp ccw=24u
xa3 SUM3 VBL OUTA IBA3 VDD VSS shaper_amp ccw=24u
cw_sum1 SUM1 VSS 20f
cw_sum2 SUM2 VSS 15f
cw_sum3 SUM3 VSS 15f
cw_v1   V1   VSS 30f
cw_v2   V2   VSS 30f
cw_out  OUT  VSS 30f
* PROBES
vz1 V1A V1 dc 0 ac 0
iz1 0 V1 dc 0 ac 0
vz2 V2A V2 dc 0 ac 0
iz2 0 V2 dc 0 ac 0
vz3 OUTA OUT dc 0 ac 0
iz3 0 OUT dc 0 ac 0
.ends

.subckt dulfe_loops IN OUT EN IREF VDD VSS
xbias IREF EN VDD VSS VGF VCR VBL IBCSA IBSF IBA1 IBA2 IBA3 IBICON IBBLH ENI ENB bias
xcsa IN OUTHI IBCSA VDD VSS csa
xsf OUTHI CSAOUT IN IBSF ENI VCR VDD VSS sf_buffer
xpz CSAOUT IN SUM1 VGF VDD reset_pz
xshaper SUM1 OUT VBL IBA1 IBA2 IBA3 IBICON VDD VSS shaper_loops
xblh OUT VBL SUM1A IBBLH ENB VDD VSS blh
cw_in IN VSS 30f
cw_outhi OUTHI VSS 10f
cw_csaout CSAOUT VSS 40f
cw_sum1 SUM1 VSS 40f
cw_out OUT VSS 30f
cw_vgf VGF VSS 20f
cw_vbl VBL VSS 30f
* PROBE
vz4 SUM1A SUM1 dc 0 ac 0
iz4 0 SUM1 dc 0 ac 0
.ends

xdut in out en iref vdd vss dulfe_loops
.control
set n_failed = 0
foreach leak 100p 10p 10n
  alterparam ileak = $leak
.endc
.include wake.inc
.control
  * the first guess's .save lines would leave the probes' nets unsaved
  save all
  foreach k 1 2 3 4
    if $k = 4
      set probe = xdut
      set nb = xdut.sum1
      set na = xdut.sum1a
    else
      set probe = xdut.xshaper
      set nb = xdut.xshaper.v$k
      set na = xdut.xshaper.v$k
    end
    if $k = 1
      set na = xdut.xshaper.v1a
    end
    if $k = 2
      set na = xdut.xshaper.v2a
    end
    if $k = 3
      set nb = out
      set na = xdut.xshaper.outa
    end
    if $op_good = 0
      echo "phase_margin_deg = failed"
    else
      * device names: alter takes @{$name}[acmag], not a name built inside the @ term
      set vdev = v.{$probe}.vz$k
      set idev = i.{$probe}.iz$k
      * reset before each ac: an ac analysis leaves the solution vector unfit as the next
      * operating point's start, and reset brings back the .nodeset first guess
      reset
      save all
      alter @{$vdev}[acmag] = 1
      ac dec 20 0.1 1g
      let tv = -v($na)/v($nb)
      set plot_v = $curplot
      reset
      save all
      alter @{$idev}[acmag] = 1
      ac dec 20 0.1 1g
      let ti = -i($vdev)/(1 + i($vdev))
      let tvv = {$plot_v}.tv
      let rr = -(1/(1/(1 + tvv) + 1/(1 + ti)) - 1)
      let rr_db = db(rr)
      let rr_ph = cph(rr) * 180 / pi
      meas ac fc_hz when rr_db=0 fall=last
      meas ac ph_c find rr_ph at=fc_hz
      let ph0 = rr_ph[0]
      let f_lo = fc_hz / 100
      set f_lo_s = "$&f_lo"
      meas ac ph_lo find rr_ph at=$f_lo_s
      let k180 = -floor((ph_lo + 180) / 180)
      let phase_margin_deg = 180 + ph_c + 180 * k180
      let crossover_hz = fc_hz
      echo "loop $k at $leak:"
      print ph0 crossover_hz phase_margin_deg
    end
  end
end
echo "cpu: run ends"
rusage totalcputime
.endc
.end
