* shaper_core: the drawn core of the ICON shaper

.subckt icon_pair IN REF XA XB DA DB VPB VNB VCN VDD VSS na=2 nb=2
xsa  XA  VPB VDD VDD sg13_hv_pmos w={2u*na} l=8u ng={na}
xsb  XB  VPB VDD VDD sg13_hv_pmos w={2u*nb} l=8u ng={nb}
* followers: own n-well tied to the source (no body effect); wide, weak
* inversion at Ib = 0.25 uA keeps Vsg about 0.45 V (X headroom at OUT = 2 V)
xm1a DA  IN  XA XA sg13_hv_pmos w=40u l=1u ng=4
xm1b DB  REF XB XB sg13_hv_pmos w=40u l=1u ng=4
* follower sinks Ib = 0.25 uA, W/L 1/16: strong inversion, low gm for a
* low noise current (it reaches the output / 10); Vdsat below the M2 gate
xna  DA  VNB VSS VSS sg13_hv_nmos w=1u l=16u ng=1
xnb  DB  VNB VSS VSS sg13_hv_nmos w=1u l=16u ng=1
* cascodes: hold the M2 drains near 0.6 V whatever X does (no CLM error)
xca  XA  VCN YA VSS sg13_hv_nmos w=10u l=1u ng=5
xcb  XB  VCN YB VSS sg13_hv_nmos w=10u l=1u ng=5
* M2 arrays: 10 unit devices per side (1/10 to each output unit). The ratios'
* errors over the signal's range (tools/mirror_mc.py, 64 samples) stand beside
* the output units; they spread the gain 3.4..5.5% sigma (design notes, 36..39)
xm2a1  YA DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2a2  YA DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2a3  YA DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2a4  YA DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2a5  YA DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2a6  YA DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2a7  YA DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2a8  YA DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2a9  YA DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2a10 YA DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2b1  YB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2b2  YB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2b3  YB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2b4  YB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2b5  YB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2b6  YB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2b7  YB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2b8  YB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2b9  YB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xm2b10 YB DB VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* FVF loop compensation: 37.5 fF on each M2 gate node (the local loops stay
* far above the shaper's band, gm2/C ~ 100 MHz)
xcda  DA VSS cap_cmim w=5u l=5u
xcdb  DB VSS cap_cmim w=5u l=5u
.ends icon_pair

* one sink output unit: 1/10 of the M2 side on gate D, sunk from OUT
.subckt icon_snk D OUT VCN VSS
xns  S1  D   VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; 10:3 ratio, 2.0% sigma
xnsc OUT VCN S1  VSS sg13_hv_nmos w=2u l=1u ng=1
.ends icon_snk

* one source output unit: sources 1/10 of the M2 side on gate D into OUT.
* The PMOS diode takes the whole side current (ten NMOS copies into ten PMOS
* units, L = 4 um): a 1:1 diode at the 25..75 nA idle lagged the S2/S3
* feedback and raised the gain 4% at tt; this one 1.7% over the class-A cut.
.subckt icon_src D OUT VCN VDD VSS lp=4u
xnp1  S2  D   VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; 10:10 copy, 1.1..1.3% sigma
xnp2  S2  D   VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xnp3  S2  D   VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xnp4  S2  D   VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xnp5  S2  D   VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xnp6  S2  D   VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xnp7  S2  D   VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xnp8  S2  D   VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xnp9  S2  D   VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xnp10  S2  D   VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xnpc PD  VCN S2  VSS sg13_hv_nmos w=20u l=1u ng=10
xpd1  PD  PD  VDD VDD sg13_hv_pmos w=2u l={lp} ng=1
xpd2  PD  PD  VDD VDD sg13_hv_pmos w=2u l={lp} ng=1
xpd3  PD  PD  VDD VDD sg13_hv_pmos w=2u l={lp} ng=1
xpd4  PD  PD  VDD VDD sg13_hv_pmos w=2u l={lp} ng=1
xpd5  PD  PD  VDD VDD sg13_hv_pmos w=2u l={lp} ng=1
xpd6  PD  PD  VDD VDD sg13_hv_pmos w=2u l={lp} ng=1
xpd7  PD  PD  VDD VDD sg13_hv_pmos w=2u l={lp} ng=1
xpd8  PD  PD  VDD VDD sg13_hv_pmos w=2u l={lp} ng=1
xpd9  PD  PD  VDD VDD sg13_hv_pmos w=2u l={lp} ng=1
xpd10  PD  PD  VDD VDD sg13_hv_pmos w=2u l={lp} ng=1
xpo  OUT PD  VDD VDD sg13_hv_pmos w=2u l={lp} ng=1 ; PMOS 10:1, 0.9..1.1% sigma
.ends icon_src

* unit segment (R of ICONf2, ICONin2, ICONin3, ICONf3)
.subckt icon_r1 A B VSS
xr1 A  B  VSS rppd w=0.5u l=377u
.ends icon_r1

* 3 unit segments (R of ICONk)
.subckt icon_r3 A B VSS
xr1 A  n1 VSS rppd w=0.5u l=377u
xr2 n1 n2 VSS rppd w=0.5u l=377u
xr3 n2 B  VSS rppd w=0.5u l=377u
.ends icon_r3

* ---------------------------------------------------------------------
.subckt shaper_core SUM1 SUM2 SUM3 V1 V2 OUT VBL VSR IBICON VDD VSS

* ---- bias from IBICON (1 uA) ----
* diode on the pin: 4 fingers of the 0.25 uA PMOS bias unit (w=2u l=8u)
xbp   IBICON IBICON VDD VDD sg13_hv_pmos w=8u l=8u ng=4
* (the pin's diode node IBICON is the PMOS bias gate of every X source)
xbpn  NB  IBICON VDD VDD sg13_hv_pmos w=2u l=8u ng=1
* NMOS bias unit diode (0.25 uA) for ICONf1's follower sinks
xbn   NB  NB  VSS VSS sg13_hv_nmos w=2u l=8u ng=1
* NB2: the same for the follower sinks of the ICONs after S1 (W/L 1/16)
xbpn2 NB2 IBICON VDD VDD sg13_hv_pmos w=2u l=8u ng=1
xbn2  NB2 NB2 VSS VSS sg13_hv_nmos w=1u l=16u ng=1
* VCN = VBL + Vsg: cascode gates (PMOS follower, 0.25 uA, own n-well)
xbc   VCN IBICON VDD VDD sg13_hv_pmos w=2u l=8u ng=1
xfc   VSS VBL VCN VCN sg13_hv_pmos w=40u l=1u ng=4
* VR1 = VBL + Vsg: V1's rest level, reference of ICONf1 and ICONin2.
* Not filtered: a current-biased NMOS resistor's gate floated with EN low
* and the EN-low operating point failed (the follower gives 14 e- at tt).
xbr   VR1 IBICON VDD VDD sg13_hv_pmos w=2u l=8u ng=1
xfr   VSS VBL VR1 VR1 sg13_hv_pmos w=40u l=1u ng=4
* VSR (SUM1 level, A1's reference) = Vsg of a wide PMOS diode at 1 uA,
* about 0.55 V, <= 0.7 V at slow/cold (SUM1 0.2 V below CSAOUT);
* VCN1 = VSR + Vgs of a replica of ICONf1's cascode at 1 uA, so ICONf1's
* M2 drains sit at SUM1's level
xbs   VCN1 IBICON VDD VDD sg13_hv_pmos w=8u l=8u ng=4
xrc   VCN1 VCN1 VSR VSS sg13_hv_nmos w=20u l=1u ng=10
xds   VSS VSS VSR VSR sg13_hv_pmos w=40u l=1u ng=4
xcsr  VSR VSS cap_cmim w=20u l=20u
xccn  VCN VSS cap_cmim w=10u l=10u
xcr1  VR1 VSS cap_cmim w=20u l=20u

* ---- anti-saturation clamps across S2's and S3's integration capacitors: an NMOS
* diode from the virtual ground to the stage output conducts only when the output
* falls more than one Vth below VBL (overload, wake-up; normal swings stay above
* VBL - 0.3 V at OUT and VBL - 0.65 V at V2), so the amplifier keeps its feedback and
* the virtual ground stays near VBL. Without it A3's input pair was cut off with SUM3
* at 1.9 V during the wake-up, and its abrupt return stopped the transient. ----
xas2 SUM2 SUM2 V2 VSS sg13_hv_nmos w=1u l=1u ng=1
xas3 SUM3 SUM3 OUT VSS sg13_hv_nmos w=1u l=1u ng=1

* ---- integration capacitors, 4 units of 17.8u x 17.8u = 1.90 pF each ----
xc11 SUM1 V1 cap_cmim w=17.8u l=17.8u
xc12 SUM1 V1 cap_cmim w=17.8u l=17.8u
xc13 SUM1 V1 cap_cmim w=17.8u l=17.8u
xc14 SUM1 V1 cap_cmim w=17.8u l=17.8u
xc21 SUM2 V2 cap_cmim w=17.8u l=17.8u
xc22 SUM2 V2 cap_cmim w=17.8u l=17.8u
xc23 SUM2 V2 cap_cmim w=17.8u l=17.8u
xc24 SUM2 V2 cap_cmim w=17.8u l=17.8u
xc31 SUM3 OUT cap_cmim w=17.8u l=17.8u
xc32 SUM3 OUT cap_cmim w=17.8u l=17.8u
xc33 SUM3 OUT cap_cmim w=17.8u l=17.8u
xc34 SUM3 OUT cap_cmim w=17.8u l=17.8u

* ---- ICONf1: V1 -> SUM1, "+", one-sided (idle 10 nA at its output) ----
* the idle keeps S1 linear up to about 20 mV above VR1 (4 sigma of a 2 mV
* offset plus the idle's own spread); the signal (V1 falling) only adds sink
* input side Ib + I0a = 0.25 + 0.1 uA: M2a idles at I0a = 100 nA, so the
* X node's own 1/(gm2*A) stays far below R at any idle it may take
xf1sa  F1XA  IBICON VDD VDD sg13_hv_pmos w=2u l=8u ng=1
xf1si  F1XA  IBICON VDD VDD sg13_hv_pmos w=0.8u l=8u ng=1
* reference side Ib + I0b = 4 uA (I0b >= the largest IR = 0.6 V / 196 kohm)
xf1sb  F1XB  IBICON VDD VDD sg13_hv_pmos w=32u l=8u ng=16
xf1m1a F1DA  V1  F1XA F1XA sg13_hv_pmos w=40u l=1u ng=4
xf1m1b F1DB  VR1 F1XB F1XB sg13_hv_pmos w=40u l=1u ng=4
xf1na  F1DA  NB  VSS VSS sg13_hv_nmos w=2u l=8u ng=1
xf1nb  F1DB  NB  VSS VSS sg13_hv_nmos w=2u l=8u ng=1
* FVF loop compensation, as in icon_pair
xf1cda F1DA VSS cap_cmim w=5u l=5u
xf1cdb F1DB VSS cap_cmim w=5u l=5u
* cascode on the mirrored side (M2a drains at SUM1's level)
xf1ca  F1XA  VCN1 F1YA VSS sg13_hv_nmos w=20u l=1u ng=10
* M2a: 10 units, mirror input (10:1 to the output unit)
xf1m2a1  F1YA F1DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xf1m2a2  F1YA F1DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xf1m2a3  F1YA F1DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xf1m2a4  F1YA F1DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xf1m2a5  F1YA F1DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xf1m2a6  F1YA F1DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xf1m2a7  F1YA F1DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xf1m2a8  F1YA F1DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xf1m2a9  F1YA F1DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xf1m2a10 F1YA F1DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1
* reference-side M2: not mirrored, carries I0b + IR (0.8..4 uA)
xf1m2b F1XB F1DB VSS VSS sg13_hv_nmos w=10u l=4u ng=5
* the resistor: one unit segment
xf1r   F1XA F1XB VSS rppd w=0.5u l=377u
* output unit: sinks (I0a - IR)/10 from SUM1
xf1o   SUM1 F1DA VSS VSS sg13_hv_nmos w=2u l=4u ng=1 ; 10:1 ratio, 2.8% sigma
* V1 clamp for the wake-up: two NMOS diodes V1 -> SUM1 feed SUM1 once V1 is
* about 2 Vgs above it (far above ICONf1's range), so A1 keeps SUM1 while the
* BLH sinks more than N*I_leak; long L: no current at rest
xf1l1  V1    V1    F1L VSS sg13_hv_nmos w=0.5u l=20u ng=1
xf1l2  F1L   F1L   SUM1 VSS sg13_hv_nmos w=0.5u l=20u ng=1

* ---- ICONf2: V2 -> SUM2, "+", sources for V2 rising (side b mirrored) ----
* side a: I0 >= IR at V2 = VBL + 0.75 V (3.8 uA): 19 fingers; side b idle 50 nA
xf2p  V2 VBL F2XA F2XB F2DA F2DB IBICON NB2 VCN VDD VSS icon_pair na=19 nb=3
xf2r  F2XA F2XB VSS icon_r1
xf2o  F2DB SUM2 VCN VDD VSS icon_src

* ---- ICONin2: V1 -> SUM2, "+", sinks for V1 falling (side a mirrored), A2 = 3 ----
* side b: I0 = 4 uA >= IR at V1 = VR1 - 0.6 V; side a idle 25 nA per unit
xi2p  V1 VR1 I2XA I2XB I2DA I2DB IBICON NB2 VCN VDD VSS icon_pair na=2 nb=17
xi2r  I2XA I2XB VSS icon_r1
xi2o1 I2DA SUM2 VCN VSS icon_snk
xi2o2 I2DA SUM2 VCN VSS icon_snk
xi2o3 I2DA SUM2 VCN VSS icon_snk

* ---- ICONk: OUT -> SUM2, "+", sources for OUT rising, R = 3 segments (k = 1.0) ----
* side a: I0 = 2.5 uA >= IR at OUT = VBL + 1.15 V; side b idle 25 nA
xkp   OUT VBL KXA KXB KDA KDB IBICON NB2 VCN VDD VSS icon_pair na=11 nb=2
xkr   KXA KXB VSS icon_r3
xko   KDB SUM2 VCN VDD VSS icon_src

* ---- ICONin3: V2 -> SUM3, "-", sinks for V2 rising (side b mirrored), A3 = 3 ----
xi3p  V2 VBL I3XA I3XB I3DA I3DB IBICON NB2 VCN VDD VSS icon_pair na=19 nb=2
xi3r  I3XA I3XB VSS icon_r1
xi3o1 I3DB SUM3 VCN VSS icon_snk
xi3o2 I3DB SUM3 VCN VSS icon_snk
xi3o3 I3DB SUM3 VCN VSS icon_snk

* ---- ICONf3: OUT -> SUM3, "+", sources for OUT rising (side b mirrored) ----
* side a: I0 = 6.5 uA >= IR at OUT = VBL + 1.15 V; side b idle 75 nA
xf3p  OUT VBL F3XA F3XB F3DA F3DB IBICON NB2 VCN VDD VSS icon_pair na=27 nb=4
xf3r  F3XA F3XB VSS icon_r1
xf3o  F3DB SUM3 VCN VDD VSS icon_src
.ends shaper_core
