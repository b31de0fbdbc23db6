* bias: bias network fed by one reference current

.subckt bias IREF EN VDD VSS VGF VCR VBL IBCSA IBSF IBA1 IBA2 IBA3 IBICON IBBLH ENI ENB

* ---- enable logic: CMOS inverters on hv devices, VDD level ----------------
xmi1p enbi EN  VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1   ; INV1: min L, small input load on the 1 kohm EN source
xmi1n enbi EN  VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; INV1 pull-down, about half the PMOS strength for a mid-supply threshold
xmi2p ENI  enbi VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1  ; INV2 drives ENI (switch gates here and in sf_buffer)
xmi2n ENI  enbi VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1  ; INV2 pull-down
xmi3p ENB  ENI VDD VDD sg13_hv_pmos w=2u l=0.4u ng=1   ; INV3 drives ENB (BLH clamp and preset gates)
xmi3n ENB  ENI VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1   ; INV3 pull-down

* ---- reference diode on IREF (5 units, 5 uA) -------------------------------
xmp0a IREF IREF VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP unit 1 of the 5 uA reference diode
xmp0b IREF IREF VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP unit 2
xmp0c IREF IREF VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP unit 3
xmp0d IREF IREF VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP unit 4
xmp0e IREF IREF VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP unit 5
* IREF decoupling to VDD, 10 pF: holds the PMOS mirror gates (about twenty of them)
* against the kicks from their drains. Without it the channel's wake-up transient
* stopped with 'timestep too small' at IREF (tt and every other corner tried); with
* 10 pF it completed at tt. It also filters the reference's noise above ~3 kHz.
xcir1 VDD IREF cap_cmim w=29u l=29u                   ; IREF decoupling unit 1/8 (1.26 pF)
xcir2 VDD IREF cap_cmim w=29u l=29u                   ; IREF decoupling unit 2/8 (1.26 pF)
xcir3 VDD IREF cap_cmim w=29u l=29u                   ; IREF decoupling unit 3/8 (1.26 pF)
xcir4 VDD IREF cap_cmim w=29u l=29u                   ; IREF decoupling unit 4/8 (1.26 pF)
xcir5 VDD IREF cap_cmim w=29u l=29u                   ; IREF decoupling unit 5/8 (1.26 pF)
xcir6 VDD IREF cap_cmim w=29u l=29u                   ; IREF decoupling unit 6/8 (1.26 pF)
xcir7 VDD IREF cap_cmim w=29u l=29u                   ; IREF decoupling unit 7/8 (1.26 pF)
xcir8 VDD IREF cap_cmim w=29u l=29u                   ; IREF decoupling unit 8/8 (1.26 pF)

* ---- always-on branch A: VCR -----------------------------------------------
* Mpa1 feeds 1 uA into diode Mnc stacked on Rcr: ycr = 1 uA * 1.1 Mohm.
* The follower Mnf carries the same 1 uA (sink Mns) at the same Vsb, so its Vgs
* equals Mnc's and VCR = ycr. Sources up to ~uA through Mnf, sinks up to 1 uA.
xmpa1 xcr  IREF VDD VDD sg13_hv_pmos w=2u l=4u ng=1  ; UP, 1 uA always on
xmnc  xcr  xcr  ycr VSS sg13_hv_nmos w=2u l=4u ng=1  ; UN diode, level shift matched to Mnf
xrcr1 ycr  rc1  VSS rppd w=0.5u l=107.7u b=9           ; 4260 sq of the 1.1 Mohm (first half)
xrcr2 rc1  VSS  VSS rppd w=0.5u l=107.7u b=9        ; second half (two equal segments)
xmnf  VDD  xcr  VCR VSS sg13_hv_nmos w=2u l=4u ng=1  ; UN follower, VCR = ycr
xmns  VCR  na   VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; UN sink 1 uA, the follower's bias
xccr  VCR  VSS  cap_cmim w=10u l=10u                  ; 150 fF: local decoupling of VCR

* ---- always-on branch B: NMOS gate for the always-on sinks ------------------
xmpa2 na   IREF VDD VDD sg13_hv_pmos w=2u l=4u ng=1  ; UP, 1 uA always on
xmna  na   na   VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; UN diode, gate na of Mns

* ---- always-on branch C: 1 nA sink for the VGF replica ----------------------
* 125 nA = 1 uA / 8 (8 UP in series), into 8 UN in parallel (15.6 nA each),
* then 16 UN in series: 125 nA / 8 / 16 = 0.98 nA.
xmpc1 pc1  IREF VDD VDD sg13_hv_pmos w=2u l=4u ng=1  ; UP series stack 1/8 (common n-well at VDD: one composite 8x-long device)
xmpc2 pc2  IREF pc1 VDD sg13_hv_pmos w=2u l=4u ng=1  ; 2/8
xmpc3 pc3  IREF pc2 VDD sg13_hv_pmos w=2u l=4u ng=1  ; 3/8
xmpc4 pc4  IREF pc3 VDD sg13_hv_pmos w=2u l=4u ng=1  ; 4/8
xmpc5 pc5  IREF pc4 VDD sg13_hv_pmos w=2u l=4u ng=1  ; 5/8
xmpc6 pc6  IREF pc5 VDD sg13_hv_pmos w=2u l=4u ng=1  ; 6/8
xmpc7 pc7  IREF pc6 VDD sg13_hv_pmos w=2u l=4u ng=1  ; 7/8
xmpc8 nl   IREF pc7 VDD sg13_hv_pmos w=2u l=4u ng=1  ; 8/8 -> 125 nA into nl
xmnl1 nl nl VSS VSS sg13_hv_nmos w=2u l=4u ng=1      ; UN diode unit 1 of 8 (15.6 nA each)
xmnl2 nl nl VSS VSS sg13_hv_nmos w=2u l=4u ng=1      ; 2
xmnl3 nl nl VSS VSS sg13_hv_nmos w=2u l=4u ng=1      ; 3
xmnl4 nl nl VSS VSS sg13_hv_nmos w=2u l=4u ng=1      ; 4
xmnl5 nl nl VSS VSS sg13_hv_nmos w=2u l=4u ng=1      ; 5
xmnl6 nl nl VSS VSS sg13_hv_nmos w=2u l=4u ng=1      ; 6
xmnl7 nl nl VSS VSS sg13_hv_nmos w=2u l=4u ng=1      ; 7
xmnl8 nl nl VSS VSS sg13_hv_nmos w=2u l=4u ng=1      ; 8
xmg01 VGFR nl g01 VSS sg13_hv_nmos w=2u l=4u ng=1     ; UN series stack 1/16 of the 1 nA sink
xmg02 g01 nl g02 VSS sg13_hv_nmos w=2u l=4u ng=1     ; 2/16
xmg03 g02 nl g03 VSS sg13_hv_nmos w=2u l=4u ng=1     ; 3/16
xmg04 g03 nl g04 VSS sg13_hv_nmos w=2u l=4u ng=1     ; 4/16
xmg05 g04 nl g05 VSS sg13_hv_nmos w=2u l=4u ng=1     ; 5/16
xmg06 g05 nl g06 VSS sg13_hv_nmos w=2u l=4u ng=1     ; 6/16
xmg07 g06 nl g07 VSS sg13_hv_nmos w=2u l=4u ng=1     ; 7/16
xmg08 g07 nl g08 VSS sg13_hv_nmos w=2u l=4u ng=1     ; 8/16
xmg09 g08 nl g09 VSS sg13_hv_nmos w=2u l=4u ng=1     ; 9/16
xmg10 g09 nl g10 VSS sg13_hv_nmos w=2u l=4u ng=1     ; 10/16
xmg11 g10 nl g11 VSS sg13_hv_nmos w=2u l=4u ng=1     ; 11/16
xmg12 g11 nl g12 VSS sg13_hv_nmos w=2u l=4u ng=1     ; 12/16
xmg13 g12 nl g13 VSS sg13_hv_nmos w=2u l=4u ng=1     ; 13/16
xmg14 g13 nl g14 VSS sg13_hv_nmos w=2u l=4u ng=1     ; 14/16
xmg15 g14 nl g15 VSS sg13_hv_nmos w=2u l=4u ng=1     ; 15/16
xmg16 g15 nl VSS VSS sg13_hv_nmos w=2u l=4u ng=1     ; 16/16 -> 1 nA out of VGFR
* VGF replica: exactly one Mf unit, source and bulk at VCR, gate = drain = VGF
xmrep VGFR VGFR VCR VCR sg13_hv_pmos w=34u l=10u ng=4 ; replica of one Mf unit (reset_pz), at 1 nA
xcgf  VGFR VSS cap_cmim w=10u l=10u                  ; 150 fF on the replica node
* VGF buffer: a five-transistor OTA in unity gain, always on. The 1 nA replica node
* alone cannot hold VGF: the 21 Mf/Mz gates couple about 11 pF of CSAOUT's steps onto
* it, and any nA of junction or gate current moves it (with it, the channel's DC point
* latched with VGF at 1.9 V). The buffer's offset (a few mV) moves CSAOUT by as much;
* VGF's noise reaches Mf and Mz alike and cancels at SUM1. The tail sets the slew of
* VGF's return after a charge's kick, so how fast Mf's Vsg rises: 5 uA keeps Mf's burst
* at 50 fC and 10 nA within what CSAOUT's follower can follow, and still damps the
* reset at 10 nA (design notes, item 41).
xmvt  vt   IREF VDD VDD sg13_hv_pmos w=10u l=4u ng=5  ; 5 UP, 5 uA tail: VGF's return slew
xmv1  vd1  VGFR vt  vt  sg13_hv_pmos w=25u l=2u ng=5  ; input pair, replica side; weak inversion
xmv2  VGF  VGF  vt  vt  sg13_hv_pmos w=25u l=2u ng=5  ; input pair, output side (unity gain)
xmvl1 vd1  vd1  VSS VSS sg13_hv_nmos w=6u l=4u ng=3   ; 3 UN mirror diode
xmvl2 VGF  vd1  VSS VSS sg13_hv_nmos w=6u l=4u ng=3   ; 3 UN mirror output

* ---- EN-gated branch: NMOS bias diode for the IB* sinks ---------------------
xmp1  d1   IREF VDD VDD sg13_hv_pmos w=2u l=4u ng=1  ; UP, 1 uA copy of IREF/5
xsw1  d1   ENI  ng  VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; steering switch, EN high: copy into the bias diode
xsw2  d1   ENB  dd  VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; steering switch, EN low: copy into the dummy diode
xmnd  dd   dd   VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; UN dummy diode (keeps the copy's drain defined)
xmkd  ng   ncas kd  VSS sg13_hv_nmos w=2u l=1u ng=1  ; cascode in the diode branch: Mn0 sees the same Vds as every IB* unit
xmn0  kd   ng   VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; UN bias diode (low-voltage cascode), 1 uA, gate ng of every IB* sink
xmoff ng   ENB  VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; EN low: ng to VSS, every IB* off
* IB* sinks: cascoded UN outputs (cascode gate ncas), so each copy sees the
* diode's Vds whatever the consumer's PMOS diode puts on the pin.
xmk1  ncas ncas VSS VSS sg13_hv_nmos w=0.5u l=4u ng=1 ; cascode bias diode: 1 uA at W/L 1/8 -> ncas ~ Vgs + 0.35 V
xmpk  dk   IREF VDD VDD sg13_hv_pmos w=2u l=4u ng=1  ; UP, 1 uA for the cascode diode
xsw4  ncas ENB  dk  VDD sg13_hv_pmos w=2u l=0.4u ng=1 ; EN high: on; EN low: no current into the pulled-down ncas
xmkof ncas ENB  VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; EN low: cascode gate to VSS
xmc1a kc1a ng   VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; IBCSA unit 1 of 5
xmc1b kc1b ng   VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; IBCSA unit 2
xmc1c kc1c ng   VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; IBCSA unit 3
xmc1d kc1d ng   VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; IBCSA unit 4
xmc1e kc1e ng   VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; IBCSA unit 5
xmk1a dl   ncas kc1a VSS sg13_hv_nmos w=2u l=1u ng=1 ; cascode of IBCSA unit 1
xmk1b dl   ncas kc1b VSS sg13_hv_nmos w=2u l=1u ng=1 ; cascode 2
xmk1c dl   ncas kc1c VSS sg13_hv_nmos w=2u l=1u ng=1 ; cascode 3
xmk1d dl   ncas kc1d VSS sg13_hv_nmos w=2u l=1u ng=1 ; cascode 4
xmk1e dl   ncas kc1e VSS sg13_hv_nmos w=2u l=1u ng=1 ; cascode 5
* IBCSA: the CSA load's gate bias (a voltage, no DC current). The 5 uA copy
* runs xmdl, one unit of the load as diode; its gate is low-passed onto
* IBCSA, since every device of this chain (the IREF diode, xmp1, xmn0, the
* five sinks, xmdl) reaches the CSA's input branch times 20. Filter resistor
* xmr: a PMOS at Vds = 0, gate from the replica diode xmrd at I_r = 2 nA,
* 7x weaker: R = 7*UT/I_r, 109..146 Mohm over the corners; with C_LG in
* csa.sp (19.2 pF, and 7.6 pF of gates) the corner is 40..55 Hz. EN low:
* IBCSA pulled to VDD, RG held by xmrd and I_r (loads and cascode bias off);
* at wake-up IBCSA is above dl, so xmr turns hard on.
xmdl  dl   dl   VDD VDD sg13_hv_pmos w=30u l=8u ng=3  ; the CSA load unit as diode, 5 uA
xmrd  RG   RG   dl  dl  sg13_hv_pmos w=4u l=2u ng=1   ; replica diode at I_r, gate of xmr
xmr   IBCSA RG  dl  dl  sg13_hv_pmos w=2u l=7u ng=1   ; filter resistor, 7x weaker than xmrd; own well at dl
xsul  IBCSA ENI VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ; EN low: load gates to VDD
xmi01 RG nl r01 VSS sg13_hv_nmos w=2u l=4u ng=1 ; UN stack 1/16 on nl: 0.98 nA of I_r
xmi02 r01 nl r02 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 2/16
xmi03 r02 nl r03 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 3/16
xmi04 r03 nl r04 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 4/16
xmi05 r04 nl r05 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 5/16
xmi06 r05 nl r06 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 6/16
xmi07 r06 nl r07 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 7/16
xmi08 r07 nl r08 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 8/16
xmi09 r08 nl r09 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 9/16
xmi10 r09 nl r10 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 10/16
xmi11 r10 nl r11 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 11/16
xmi12 r11 nl r12 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 12/16
xmi13 r12 nl r13 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 13/16
xmi14 r13 nl r14 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 14/16
xmi15 r14 nl r15 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 15/16
xmi16 r15 nl VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; 16/16
xmj01 RG nl q01 VSS sg13_hv_nmos w=2u l=4u ng=1 ; second stack 1/16: the other 0.98 nA
xmj02 q01 nl q02 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 2/16
xmj03 q02 nl q03 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 3/16
xmj04 q03 nl q04 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 4/16
xmj05 q04 nl q05 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 5/16
xmj06 q05 nl q06 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 6/16
xmj07 q06 nl q07 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 7/16
xmj08 q07 nl q08 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 8/16
xmj09 q08 nl q09 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 9/16
xmj10 q09 nl q10 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 10/16
xmj11 q10 nl q11 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 11/16
xmj12 q11 nl q12 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 12/16
xmj13 q12 nl q13 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 13/16
xmj14 q13 nl q14 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 14/16
xmj15 q14 nl q15 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 15/16
xmj16 q15 nl VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; 16/16
xmc2  kc2  ng   VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; IBSF unit
xmk2  IBSF ncas kc2 VSS sg13_hv_nmos w=2u l=1u ng=1  ; its cascode
xmc3  kc3  ng   VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; IBA1 unit
xmk3  IBA1 ncas kc3 VSS sg13_hv_nmos w=2u l=1u ng=1  ; its cascode
xmc4  kc4  ng   VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; IBA2 unit
xmk4  IBA2 ncas kc4 VSS sg13_hv_nmos w=2u l=1u ng=1  ; its cascode
xmc5  kc5  ng   VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; IBA3 unit
xmk5  IBA3 ncas kc5 VSS sg13_hv_nmos w=2u l=1u ng=1  ; its cascode
xmc6  kc6  ng   VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; IBICON unit
xmk6  IBICON ncas kc6 VSS sg13_hv_nmos w=2u l=1u ng=1 ; its cascode
xmc7  kc7  ng   VSS VSS sg13_hv_nmos w=2u l=4u ng=1  ; IBBLH unit
xmk7  IBBLH ncas kc7 VSS sg13_hv_nmos w=2u l=1u ng=1 ; its cascode

* ---- always-on branch D: VBL = 1 uA * 0.9 Mohm, low-passed -----------------
* VBL sets the level of S2, S3, the BLH and (through VR1) S1: the generator's
* noise (the IREF diode, xmp2, the rppd) is low-passed by a current-biased NMOS
* resistor xmrb at Vds = 0 (gate from the replica diode xmrbd at I_rb = 1 nA,
* 14x weaker: R = 14*UT/I_rb, 360..400 Mohm over the corners) and C_VBL =
* 7.5 pF: about 50 Hz. Always on, so VBL sits at its enabled value while EN
* is low and needs no settling at wake-up. xmrb's drain junction at VBL leaks
* to the substrate: 1 pA is 0.4 mV on VBL.
* xmp2: 1 uA from 16 UP units, 4 in series in each of 4 rows (W/L of one
* unit, 16x its area): a stack whose 1/f current noise, at the same gm, is
* 1/16 of one unit's in power. VBL follows OUT from DC up (the BLH holds OUT
* at VBL), so its noise below the filter counts in full.
xmp2a1 p2a1 IREF VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP row a, 1/4
xmp2a2 p2a2 IREF p2a1 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 2/4
xmp2a3 p2a3 IREF p2a2 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 3/4
xmp2a4 vbr IREF p2a3 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 4/4
xmp2b1 p2b1 IREF VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP row b, 1/4
xmp2b2 p2b2 IREF p2b1 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 2/4
xmp2b3 p2b3 IREF p2b2 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 3/4
xmp2b4 vbr IREF p2b3 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 4/4
xmp2c1 p2c1 IREF VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP row c, 1/4
xmp2c2 p2c2 IREF p2c1 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 2/4
xmp2c3 p2c3 IREF p2c2 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 3/4
xmp2c4 vbr IREF p2c3 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 4/4
xmp2d1 p2d1 IREF VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP row d, 1/4
xmp2d2 p2d2 IREF p2d1 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 2/4
xmp2d3 p2d3 IREF p2d2 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 3/4
xmp2d4 vbr IREF p2d3 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 4/4
xrbl1 vbr  rb1  VSS rppd w=0.5u l=87.7u b=9           ; 3460 sq of the 0.9 Mohm (first half)
xrbl2 rb1  VSS  VSS rppd w=0.5u l=87.7u b=9           ; second half
xmrbd RB   RB   vbr VSS sg13_hv_nmos w=1u l=10u ng=1  ; replica diode at I_rb, gate of xmrb
xmrb1 VBL  RB   rbm VSS sg13_hv_nmos w=0.5u l=35u ng=1 ; filter resistor, half 1 (14x weaker than xmrbd in all)
xmrb2 rbm  RB   vbr VSS sg13_hv_nmos w=0.5u l=35u ng=1 ; half 2
* I_rb: a UN copy of nl (15.6 nA) into the PMOS diode pb, 16 UP in series on pb
xmbq  pb   nl   VSS VSS sg13_hv_nmos w=2u l=4u ng=1    ; UN 15.6 nA
xmbd  pb   pb   VDD VDD sg13_hv_pmos w=2u l=4u ng=1    ; UP diode at 15.6 nA
xmb01 RB   pb   b01 VDD sg13_hv_pmos w=2u l=4u ng=1    ; UP stack 1/16 -> 1 nA into RB
xmb02 b01  pb   b02 VDD sg13_hv_pmos w=2u l=4u ng=1    ; 2/16
xmb03 b02  pb   b03 VDD sg13_hv_pmos w=2u l=4u ng=1    ; 3/16
xmb04 b03  pb   b04 VDD sg13_hv_pmos w=2u l=4u ng=1    ; 4/16
xmb05 b04  pb   b05 VDD sg13_hv_pmos w=2u l=4u ng=1    ; 5/16
xmb06 b05  pb   b06 VDD sg13_hv_pmos w=2u l=4u ng=1    ; 6/16
xmb07 b06  pb   b07 VDD sg13_hv_pmos w=2u l=4u ng=1    ; 7/16
xmb08 b07  pb   b08 VDD sg13_hv_pmos w=2u l=4u ng=1    ; 8/16
xmb09 b08  pb   b09 VDD sg13_hv_pmos w=2u l=4u ng=1    ; 9/16
xmb10 b09  pb   b10 VDD sg13_hv_pmos w=2u l=4u ng=1    ; 10/16
xmb11 b10  pb   b11 VDD sg13_hv_pmos w=2u l=4u ng=1    ; 11/16
xmb12 b11  pb   b12 VDD sg13_hv_pmos w=2u l=4u ng=1    ; 12/16
xmb13 b12  pb   b13 VDD sg13_hv_pmos w=2u l=4u ng=1    ; 13/16
xmb14 b13  pb   b14 VDD sg13_hv_pmos w=2u l=4u ng=1    ; 14/16
xmb15 b14  pb   b15 VDD sg13_hv_pmos w=2u l=4u ng=1    ; 15/16
xmb16 b15  pb   VDD VDD sg13_hv_pmos w=2u l=4u ng=1    ; 16/16
xcf1  VBL  VSS  cap_cmim w=25u l=25u                  ; C_VBL 1/8 (0.94 pF)
xcf2  VBL  VSS  cap_cmim w=25u l=25u                  ; C_VBL 2/8 (0.94 pF)
xcf3  VBL  VSS  cap_cmim w=25u l=25u                  ; C_VBL 3/8 (0.94 pF)
xcf4  VBL  VSS  cap_cmim w=25u l=25u                  ; C_VBL 4/8 (0.94 pF)
xcf5  VBL  VSS  cap_cmim w=25u l=25u                  ; C_VBL 5/8 (0.94 pF)
xcf6  VBL  VSS  cap_cmim w=25u l=25u                  ; C_VBL 6/8 (0.94 pF)
xcf7  VBL  VSS  cap_cmim w=25u l=25u                  ; C_VBL 7/8 (0.94 pF)
xcf8  VBL  VSS  cap_cmim w=25u l=25u                  ; C_VBL 8/8 (0.94 pF)
.ends bias
