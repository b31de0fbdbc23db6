* blh: baseline holder, returns the DC current at SUM1 (DR5)

.subckt blh OUT VBL SUM1 IBBLH ENB VDD VSS

* ---- bias from IBBLH (1 uA sunk by bias.sp) -----------------------------
xmpb  IBBLH IBBLH VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP diode, 1 uA, gate of every PMOS bias here
* IBBLH decoupling to VDD, 2.5 pF: the gate line falls over about 3 us when EN rises, not
* 0.4 us. The inner nets of the PMOS stacks below jumped about 1 V as it fell and stopped
* wake-ups with 'timestep too small' (docs/design-notes.md, channel item 33)
xcib1 VDD IBBLH cap_cmim w=29u l=29u ; IBBLH decoupling unit 1/2 (1.26 pF)
xcib2 VDD IBBLH cap_cmim w=29u l=29u ; IBBLH decoupling unit 2/2 (1.26 pF)
* 125 nA into the NMOS bias diode nb
xmpn01 mpn_1 IBBLH VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP stack 1/8 -> 125 nA
xmpn02 mpn_2 IBBLH mpn_1 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 2/8
xmpn03 mpn_3 IBBLH mpn_2 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 3/8
xmpn04 mpn_4 IBBLH mpn_3 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 4/8
xmpn05 mpn_5 IBBLH mpn_4 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 5/8
xmpn06 mpn_6 IBBLH mpn_5 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 6/8
xmpn07 mpn_7 IBBLH mpn_6 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 7/8
xmpn08 nb IBBLH mpn_7 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 8/8
xmnb  nb nb VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; UN diode at 125 nA, gate nb
* 20.8 nA into the PMOS bias diode psl (pedestal and up-boost bleed)
xmnl01 psl nb mnl_1 VSS sg13_hv_nmos w=2u l=4u ng=1 ; UN stack 1/6 of nb -> 20.8 nA
xmnl02 mnl_1 nb mnl_2 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 2/6
xmnl03 mnl_2 nb mnl_3 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 3/6
xmnl04 mnl_3 nb mnl_4 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 4/6
xmnl05 mnl_4 nb mnl_5 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 5/6
xmnl06 mnl_5 nb VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; 6/6
xmpsl psl psl VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP diode at 20.8 nA, gate psl
* 125 nA into the PMOS bias diode ps (follower biases): the followers' voltage noise
* n*UT*sqrt(2q/I) across R2 is the BLH's main noise at SUM1, so they run at 125 nA
xmns  ps nb VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; UN copy of nb: 125 nA
xmps  ps ps VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP diode at 125 nA, gate ps

* ---- gm1: degenerated PMOS pair, OUT against VBL ---------------------------
xmta01 mta_1 IBBLH VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP stack 1/10: 100 nA tail of the OUT side
xmta02 mta_2 IBBLH mta_1 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 2/10
xmta03 mta_3 IBBLH mta_2 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 3/10
xmta04 mta_4 IBBLH mta_3 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 4/10
xmta05 mta_5 IBBLH mta_4 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 5/10
xmta06 mta_6 IBBLH mta_5 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 6/10
xmta07 mta_7 IBBLH mta_6 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 7/10
xmta08 mta_8 IBBLH mta_7 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 8/10
xmta09 mta_9 IBBLH mta_8 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 9/10
xmta10 sa IBBLH mta_9 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 10/10
xmtb01 mtb_1 IBBLH VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP stack 1/10: 100 nA tail of the VBL side
xmtb02 mtb_2 IBBLH mtb_1 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 2/10
xmtb03 mtb_3 IBBLH mtb_2 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 3/10
xmtb04 mtb_4 IBBLH mtb_3 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 4/10
xmtb05 mtb_5 IBBLH mtb_4 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 5/10
xmtb06 mtb_6 IBBLH mtb_5 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 6/10
xmtb07 mtb_7 IBBLH mtb_6 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 7/10
xmtb08 mtb_8 IBBLH mtb_7 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 8/10
xmtb09 mtb_9 IBBLH mtb_8 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 9/10
xmtb10 sb IBBLH mtb_9 VDD sg13_hv_pmos w=2u l=4u ng=1 ; 10/10
xma   da OUT sa sa sg13_hv_pmos w=8u l=2u ng=2 ; OUT input, weak inversion: 2/gm ~ 0.67 Mohm at 100 nA
xmb   db VBL sb sb sg13_hv_pmos w=8u l=2u ng=2 ; VBL input, matched to Ma
xrd   sa sb VSS rppd w=0.5u l=116u b=11 ; Rd ~ 0.72 Mohm, about half of Rd + 2/gm: UT's +T against rppd*cap_cmim
xmda1 da da VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN diode unit 1/4 of the OUT side (25 nA each)
xmda2 da da VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN diode unit 2/4 of the OUT side (25 nA each)
xmda3 da da VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN diode unit 3/4 of the OUT side (25 nA each)
xmda4 da da VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN diode unit 4/4 of the OUT side (25 nA each)
xmdb1 db db VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN diode unit 1/4 of the VBL side (25 nA each)
xmdb2 db db VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN diode unit 2/4 of the VBL side (25 nA each)
xmdb3 db db VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN diode unit 3/4 of the VBL side (25 nA each)
xmdb4 db db VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN diode unit 4/4 of the VBL side (25 nA each)

* ---- 1/1024 in two mirror stages of 1/32 (4 units in parallel -> 8 in series)
* MN, MP: w=4u l=8u, four times a UN/UP unit's area (offset at OUT ~ 3 mV rms)
* cascodes keep both 1/1024 stacks at the same Vds, whatever VH is
* VBL side: sources I_b/1024 into VH
xmb101 pb2 db mb1_1 VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN stack 1/8 of 4 units: I_b/32
xmb102 mb1_1 db mb1_2 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 2/8
xmb103 mb1_2 db mb1_3 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 3/8
xmb104 mb1_3 db mb1_4 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 4/8
xmb105 mb1_4 db mb1_5 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 5/8
xmb106 mb1_5 db mb1_6 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 6/8
xmb107 mb1_6 db mb1_7 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 7/8
xmb108 mb1_7 db VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; 8/8, UN: same W/L as MN (design notes, item 22)
xmpb21 pb2 pb2 VDD VDD sg13_hv_pmos w=4u l=8u ng=1 ; MP diode unit 1/4 at I_b/32
xmpb22 pb2 pb2 VDD VDD sg13_hv_pmos w=4u l=8u ng=1 ; MP diode unit 2/4 at I_b/32
xmpb23 pb2 pb2 VDD VDD sg13_hv_pmos w=4u l=8u ng=1 ; MP diode unit 3/4 at I_b/32
xmpb24 pb2 pb2 VDD VDD sg13_hv_pmos w=4u l=8u ng=1 ; MP diode unit 4/4 at I_b/32
xmb301 mb3_1 pb2 VDD VDD sg13_hv_pmos w=4u l=8u ng=1 ; MP stack 1/8 of 4 units: I_b/1024 into VH
xmb302 mb3_2 pb2 mb3_1 VDD sg13_hv_pmos w=4u l=8u ng=1 ; 2/8
xmb303 mb3_3 pb2 mb3_2 VDD sg13_hv_pmos w=4u l=8u ng=1 ; 3/8
xmb304 mb3_4 pb2 mb3_3 VDD sg13_hv_pmos w=4u l=8u ng=1 ; 4/8
xmb305 mb3_5 pb2 mb3_4 VDD sg13_hv_pmos w=4u l=8u ng=1 ; 5/8
xmb306 mb3_6 pb2 mb3_5 VDD sg13_hv_pmos w=4u l=8u ng=1 ; 6/8
xmb307 mb3_7 pb2 mb3_6 VDD sg13_hv_pmos w=4u l=8u ng=1 ; 7/8
xmb308 mb3_8 pb2 mb3_7 VDD sg13_hv_pmos w=4u l=8u ng=1 ; 8/8
xmb3c VH psl mb3_8 VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP cascode on psl: VH off the stack
* OUT side: sinks I_a/1024 from VH (one 1:1 NMOS mirror more)
xma101 pa2 da ma1_1 VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN stack 1/8 of 4 units: I_a/32
xma102 ma1_1 da ma1_2 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 2/8
xma103 ma1_2 da ma1_3 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 3/8
xma104 ma1_3 da ma1_4 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 4/8
xma105 ma1_4 da ma1_5 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 5/8
xma106 ma1_5 da ma1_6 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 6/8
xma107 ma1_6 da ma1_7 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 7/8
xma108 ma1_7 da VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; 8/8, UN: same W/L as MN (design notes, item 22)
xmpa21 pa2 pa2 VDD VDD sg13_hv_pmos w=4u l=8u ng=1 ; MP diode unit 1/4 at I_a/32
xmpa22 pa2 pa2 VDD VDD sg13_hv_pmos w=4u l=8u ng=1 ; MP diode unit 2/4 at I_a/32
xmpa23 pa2 pa2 VDD VDD sg13_hv_pmos w=4u l=8u ng=1 ; MP diode unit 3/4 at I_a/32
xmpa24 pa2 pa2 VDD VDD sg13_hv_pmos w=4u l=8u ng=1 ; MP diode unit 4/4 at I_a/32
xma301 ma3_1 pa2 VDD VDD sg13_hv_pmos w=4u l=8u ng=1 ; MP stack 1/8 of 4 units: I_a/1024
xma302 ma3_2 pa2 ma3_1 VDD sg13_hv_pmos w=4u l=8u ng=1 ; 2/8
xma303 ma3_3 pa2 ma3_2 VDD sg13_hv_pmos w=4u l=8u ng=1 ; 3/8
xma304 ma3_4 pa2 ma3_3 VDD sg13_hv_pmos w=4u l=8u ng=1 ; 4/8
xma305 ma3_5 pa2 ma3_4 VDD sg13_hv_pmos w=4u l=8u ng=1 ; 5/8
xma306 ma3_6 pa2 ma3_5 VDD sg13_hv_pmos w=4u l=8u ng=1 ; 6/8
xma307 ma3_7 pa2 ma3_6 VDD sg13_hv_pmos w=4u l=8u ng=1 ; 7/8
xma308 ma3_8 pa2 ma3_7 VDD sg13_hv_pmos w=4u l=8u ng=1 ; 8/8
xma3c na3 psl ma3_8 VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP cascode: same Vds as the VBL side
xmna31 na3 na3 na3_1 VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN stack diode 1/8 at I_a/1024 (0.1 nA)
xmna32 na3_1 na3 na3_2 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 2/8
xmna33 na3_2 na3 na3_3 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 3/8
xmna34 na3_3 na3 na3_4 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 4/8
xmna35 na3_4 na3 na3_5 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 5/8
xmna36 na3_5 na3 na3_6 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 6/8
xmna37 na3_6 na3 na3_7 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 7/8
xmna38 na3_7 na3 VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; 8/8
xmna4c VH nb na4_0 VSS sg13_hv_nmos w=2u l=4u ng=1 ; UN cascode on nb: VH off the stack
xmna41 na4_0 na3 na4_1 VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN stack 1/8, 1:1: sinks I_a/1024 from VH
xmna42 na4_1 na3 na4_2 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 2/8
xmna43 na4_2 na3 na4_3 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 3/8
xmna44 na4_3 na3 na4_4 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 4/8
xmna45 na4_4 na3 na4_5 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 5/8
xmna46 na4_5 na3 na4_6 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 6/8
xmna47 na4_6 na3 na4_7 VSS sg13_hv_nmos w=4u l=8u ng=1 ; 7/8
xmna48 na4_7 na3 VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; 8/8

* ---- hold capacitor Ch = 2 x 5.05 pF ----------------------------------------
xch1 VH VSS cap_cmim w=58u l=58u ; Ch half 1/2 (5.05 pF)
xch2 VH VSS cap_cmim w=58u l=58u ; Ch half 2/2 (5.05 pF)

* ---- wake-up boost, down: OUT more than ~0.09 V below VBL -> pull VH down ----
* LN, LP: w=0.5u l=16u, a sixteenth of a unit's W/L: little off current into VH
xmcz1 z db VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN copy 1/4 of the VBL side: pulls z down with I_b (100 nA at rest)
xmcz2 z db VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN copy 2/4
xmcz3 z db VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN copy 3/4
xmcz4 z db VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN copy 4/4
xmcp1 z psl VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP on psl 1/2: 41.6 nA pulls z up; z rises once I_b < 41.6 nA
xmcp2 z psl VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP on psl 2/2 (OUT ~90 mV low: inside OUT's -150 mV floor)
xcz   z VSS cap_cmim w=10u l=10u ; 150 fF on the boost node z
xmczd1 z z VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 ; LN diode unit 1/8: takes the excess 41.6 nA - I_b (soft, no rail-to-rail node)
xmczd2 z z VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 ; LN diode unit 2/8
xmczd3 z z VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 ; LN diode unit 3/8
xmczd4 z z VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 ; LN diode unit 4/8
xmczd5 z z VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 ; LN diode unit 5/8
xmczd6 z z VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 ; LN diode unit 6/8
xmczd7 z z VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 ; LN diode unit 7/8
xmczd8 z z VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 ; LN diode unit 8/8
xmbf  VH g2 mbl_0 VSS sg13_hv_nmos w=4u l=2u ng=1 ; floor limit: copy of the output unit, passes at most I_sink
xmbl1 mbl_0 z VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 ; LN copy 1/3 on z: boost 3/8 of the excess, <= 15.6 nA
xmbl2 mbl_0 z VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 ; LN copy 2/3
xmbl3 mbl_0 z VSS VSS sg13_hv_nmos w=0.5u l=16u ng=1 ; LN copy 3/3

* ---- wake-up boost, up: OUT more than ~0.15 V above VBL for > ~40 us -> push VH up ----
xmuz1 zu da VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN copy 1/4 of the OUT side: pulls zu down with I_a
xmuz2 zu da VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN copy 2/4
xmuz3 zu da VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN copy 3/4
xmuz4 zu da VSS VSS sg13_hv_nmos w=4u l=8u ng=1 ; MN copy 4/4
xmup1 zu psl VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP on psl 1/2: 41.6 nA pulls zu up
xmup2 zu psl VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP on psl 2/2
xczu  zu VSS cap_cmim w=10u l=10u ; 150 fF on zu
xmuzd zu zu VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; UN diode: takes the excess 41.6 nA - I_a
xmuw  w zu VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; UN 1:1 on zu: the excess out of w
xmwb  w psl VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; bleed 20.8 nA into w: the boost starts once I_a < 20.8 nA
xcw   w VDD cap_cmim w=31u l=31u ; 1.4 pF: w needs ~40 us of full excess to reach the diode (pulses last ~10 us)
xmwd1 w w VDD VDD sg13_hv_pmos w=0.5u l=16u ng=1 ; LP diode unit 1/4 on w: carries the excess beyond the bleed
xmwd2 w w VDD VDD sg13_hv_pmos w=0.5u l=16u ng=1 ; LP diode unit 2/4
xmwd3 w w VDD VDD sg13_hv_pmos w=0.5u l=16u ng=1 ; LP diode unit 3/4
xmwd4 w w VDD VDD sg13_hv_pmos w=0.5u l=16u ng=1 ; LP diode unit 4/4
xmwo1 VH w VDD VDD sg13_hv_pmos w=0.5u l=16u ng=1 ; LP copy 1/3: up boost into VH, at most 3/4 of 20.8 nA
xmwo2 VH w VDD VDD sg13_hv_pmos w=0.5u l=16u ng=1 ; LP copy 2/3
xmwo3 VH w VDD VDD sg13_hv_pmos w=0.5u l=16u ng=1 ; LP copy 3/3

* ---- V-to-I: X follows VH, Y follows VBL, R2 between them -----------------
xm1x  dx VH X VSS sg13_hv_nmos w=8u l=2u ng=2 ; X follower, 125 nA, weak inversion for gm; matched to M1y
xmfx  dx ps VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP, 125 nA drain load of M1x
xm2x  X dx VDD VDD sg13_hv_pmos w=8u l=2u ng=2 ; X shunt: sources up to ~2 uA into R2
xmsx1 X nb VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; UN copy 1/3 of nb: 375 nA sink at X, so M2x stays on
xmsx2 X nb VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; UN copy 2/3 (at 10 pA I_R is about 8*10 nA - 125 nA = -45 nA: X sinks it)
xmsx3 X nb VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; UN copy 3/3
xccx  dx VSS cap_cmim w=10u l=10u ; 150 fF: X loop compensation (dominant pole of the X follower loop)
xr2   X Y VSS rppd w=0.5u l=72u b=9 ; R2 ~ 375 kohm: 1.6 uA at VH - VBL ~ 0.8 V (10 nA leakage)
xm1y  dy VBL Y VSS sg13_hv_nmos w=8u l=2u ng=2 ; Y follower, 125 nA, matched to M1x
xmfy  dy ps VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP, 125 nA drain load of M1y
xccy  dy VSS cap_cmim w=10u l=10u ; 150 fF: Y loop compensation (dominant pole of the Y follower loop)
* level shift dy -> g2 (one NMOS Vgs): keeps M1y saturated at ff, 85 C, where the
* shunt's Vgs at ~10 nA is only ~0.34 V and Y sits at ~0.3 V
xmls  VDD dy g2 VSS sg13_hv_nmos w=2u l=2u ng=1 ; NMOS follower, g2 = dy - Vgs
xmlsb1 g2 nb ls_1 VSS sg13_hv_nmos w=2u l=4u ng=1 ; UN stack 1/4 of nb: 31 nA bias of the level shift
xmlsb2 ls_1 nb ls_2 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 2/4
xmlsb3 ls_2 nb ls_3 VSS sg13_hv_nmos w=2u l=4u ng=1 ; 3/4
xmlsb4 ls_3 nb VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; 4/4
xm2y1 Y g2 VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; Y shunt unit 1/8: carries I_fy + I_R
xm2y2 Y g2 VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; Y shunt unit 2/8: carries I_fy + I_R
xm2y3 Y g2 VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; Y shunt unit 3/8: carries I_fy + I_R
xm2y4 Y g2 VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; Y shunt unit 4/8: carries I_fy + I_R
xm2y5 Y g2 VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; Y shunt unit 5/8: carries I_fy + I_R
xm2y6 Y g2 VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; Y shunt unit 6/8: carries I_fy + I_R
xm2y7 Y g2 VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; Y shunt unit 7/8: carries I_fy + I_R
xm2y8 Y g2 VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; Y shunt unit 8/8: carries I_fy + I_R
xm3   SUM1 g2 VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; output unit: sinks (I_fy + I_R)/8 from SUM1
* pedestal sourced into SUM1 (budget in the header)
xmpd  SUM1 psl VDD VDD sg13_hv_pmos w=2u l=4u ng=1 ; UP 1:1 of psl: 20.8 nA pedestal

* ---- power-down (ENB high) --------------------------------------------------
xmclp OUT ENB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 ; holds OUT at VSS
xmdyo g2 ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; output mirror gate to VSS: no current at SUM1
xmdyf dy ENB VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 ; level-shift gate to VSS too: else Mls (gate dy near VDD) fought the g2 pull-down, 231 uA of standby current
xmiep enbn ENB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 ; local inverter of ENB (gate of the preset switch)
xmien enbn ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 ; local inverter pull-down
xmpre VH enbn VDD VDD sg13_hv_pmos w=0.5u l=40u ng=1 ; preset source, about 1 uA while ENB is high; long L: little off leakage into Ch
xmprs VH ENB vpr VSS sg13_hv_nmos w=0.5u l=4u ng=1 ; preset switch to the diode, off while EN is high
xmprd vpr vpr VSS VSS sg13_hv_nmos w=1u l=14u ng=1 ; preset diode: VH about VBL + 0.35 V, the middle of the span
.ends blh
