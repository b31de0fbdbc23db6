* csa: charge-sensitive amplifier core, telescopic cascode, inverting

.subckt csa IN OUTHI IBCSA VDD VSS

* ---- input device: gate area against the 5 pF detector ----
* W/L = 1200/1: Cgg 1.9 pF at 100 uA (moderate inversion, gm/Id ~ 23),
* L = 1 um keeps the 1/f corner moderate; 120 fingers of 10 um.
* Its drain sits at about Vgs (0.6 V), far above Vds,sat (0.11 V).
xm1  nd1 IN VSS VSS sg13_hv_nmos w=1200u l=1u ng=120

* ---- NMOS cascode: L = 8 um for gm/gds ~ 700. With L = 2 um the charge
* into SUM1 fell 1.3% short (nd1 follows OUTHI and IN's other capacitance
* takes charge); 8 um brings it within 0.3% at tt ----
xm2  OUTHI VCN nd1 VSS sg13_hv_nmos w=200u l=8u ng=20

* ---- PMOS cascode: W/L = 300/1, Vsd,sat 0.13..0.17 V so OUTHI can reach
* 2.48 V at 3.0 V (ss, 10 nA + 50 fC); the load side gm*ro*ro is far
* above the NMOS side, so short L costs no gain ----
xm3  OUTHI VCP np3 VDD sg13_hv_pmos w=300u l=1u ng=30

* ---- PMOS load: 20 units of the bias block's diode unit, 5 uA each ----
* unit w=30u l=8u: Vov about 0.28 V so the load gm (0.6 mS total) stays
* well below the input gm (2.3 mS): low load noise; long L for 1/f and ro.
xml1  np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml2  np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml3  np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml4  np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml5  np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml6  np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml7  np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml8  np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml9  np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml10 np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml11 np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml12 np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml13 np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml14 np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml15 np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml16 np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml17 np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml18 np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml19 np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xml20 np3 IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3

* ---- compensation: Cc on OUTHI sets the loop crossover,
* gm1*beta/(2*pi*C_OUTHI) with beta = Cf/(Cf+Cdet+Cin) ~ 0.021, well
* below the follower's pole. 0.34 pF, not 2.7: a fast loop holds IN
* while Mf resets at 10 nA; crossover 4.3..6.0 MHz, margin 71..74 deg ----
xcc1 OUTHI VSS cap_cmim w=15u l=15u

* ---- load gate decoupling: C_LG of the bias block's load-gate filter
* (bias.sp: a current-biased MOS resistor from the load unit's diode;
* 40..55 Hz over the corners with these 19.2 pF and 7.6 pF of gates) ----
xcfl1 VDD IBCSA cap_cmim w=40u l=40u ; C_LG 1/8 (2.4 pF), to VDD
xcfl2 VDD IBCSA cap_cmim w=40u l=40u ; 2/8
xcfl3 VDD IBCSA cap_cmim w=40u l=40u ; 3/8
xcfl4 VDD IBCSA cap_cmim w=40u l=40u ; 4/8
xcfl5 VDD IBCSA cap_cmim w=40u l=40u ; 5/8
xcfl6 VDD IBCSA cap_cmim w=40u l=40u ; 6/8
xcfl7 VDD IBCSA cap_cmim w=40u l=40u ; 7/8
xcfl8 VDD IBCSA cap_cmim w=40u l=40u ; 8/8

* ---- cascode bias branch N: one more unit (5 uA) into a stack of an
* input replica (1/20 of M1's width: same current density, so its Vgs
* equals IN's) and a cascode replica (1/20 of M2). VCN = Vgs1 + Vgs2, so
* M1's drain sits at about Vgs1 (= IN): M1 is saturated at every corner.
* VCN is not filtered: a MOS-resistor filter with 5.4 pF on it cut the
* charge gain by 2% (VCN then follows nd1 through M2's Cgs). This branch
* gives about 30 e- at tt (xmbp, xmbn2, xmbn1).
xmbp VCN IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3 ; on the filtered gate: the bias chain stays off VCN
xmbn2 VCN VCN nbm VSS sg13_hv_nmos w=10u l=8u ng=1
xmbn1 nbm nbm VSS VSS sg13_hv_nmos w=60u l=1u ng=6
* ---- cascode bias branch P: an NMOS copy of the input replica at half
* width (about 3 uA) through a narrow PMOS diode: VCP = VDD - Vsg(diode),
* the diode's W/L set so the load keeps 0.10..0.13 V above its Vsd,sat at
* every corner and the PMOS cascode the rest of the headroom.
xmbn3 VCP nbm VSS VSS sg13_hv_nmos w=30u l=1u ng=3
xmbp3 VCP VCP VDD VDD sg13_hv_pmos w=5u l=8u ng=1

.ends csa
