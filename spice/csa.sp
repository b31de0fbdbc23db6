* csa: charge-sensitive amplifier core, telescopic cascode, inverting.
* IN    detector node (gate of the NMOS input device)
* OUTHI high-impedance output (drives the source follower in sf_buffer)
* IBCSA 5 uA sunk from this pin by the bias block; mirrored x20 to 100 uA
* Signal: charge out of IN pulls IN down, OUTHI goes up.
* Current: 100 uA in the input branch, 5 uA in the IBCSA diode, about
* 8 uA in the two cascode bias branches (113 uA from VDD at tt).
* Open-loop gain about 100 dB; loop crossover 4.3..6.0 MHz with the
* 5 pF detector, 149 fF Cf and 2.9 pF Cz on CSAOUT, phase margin
* 71..74 deg (whole channel, 100 pA, tt and both ends at slow and fast).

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

* ---- PMOS load: 20 units of the IBCSA diode unit, 5 uA each ----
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

* ---- IBCSA diode: the mirror's unit, 5 uA ----
xmd  IBCSA IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3

* ---- compensation: Cc on OUTHI sets the loop crossover,
* gm1*beta/(2*pi*C_OUTHI) with beta = Cf/(Cf+Cdet+Cin) ~ 0.021, well
* below the follower's pole. 0.34 pF, not 2.7: a fast loop holds IN
* while Mf resets at 10 nA (charge lost to Cin/(A*Cf) there); crossover
* 4.3..6.0 MHz, margin 71..74 deg, below -9 dB from 3x crossover up ----
xcc1 OUTHI VSS cap_cmim w=15u l=15u

* ---- load gate decoupling: the 20 load gates sit directly on the IBCSA
* diode (its 1/gm, about 33 kohm, with ~18 pF gives a corner near 270 kHz).
* An rppd series filter (1 Mohm) was tried and raised ENC from 164 to
* 196 e-: its own thermal noise at the shaper band exceeds the diode's
* (docs/notes/front.md). The caps hold Vsg against VDD ripple.
xcfl1 VDD IBCSA cap_cmim w=30u l=30u
xcfl2 VDD IBCSA cap_cmim w=30u l=30u

* ---- cascode bias branch N: one more unit (5 uA) into a stack of an
* input replica (1/20 of M1's width: same current density, so its Vgs
* equals IN's) and a cascode replica (1/20 of M2). VCN = Vgs1 + Vgs2, so
* M1's drain sits at about Vgs1 (= IN): M1 is saturated at every corner.
xmbp  VCN IBCSA VDD VDD sg13_hv_pmos w=30u l=8u ng=3
xmbn2 VCN VCN nbm VSS sg13_hv_nmos w=10u l=8u ng=1
xmbn1 nbm nbm VSS VSS sg13_hv_nmos w=60u l=1u ng=6
* ---- cascode bias branch P: an NMOS copy of the input replica at half
* width (about 3 uA) through a narrow PMOS diode: VCP = VDD - Vsg(diode),
* the diode's W/L set so the load keeps 0.10..0.13 V above its Vsd,sat at
* every corner and the PMOS cascode the rest of the headroom.
xmbn3 VCP nbm VSS VSS sg13_hv_nmos w=30u l=1u ng=3
xmbp3 VCP VCP VDD VDD sg13_hv_pmos w=5u l=8u ng=1

.ends csa
