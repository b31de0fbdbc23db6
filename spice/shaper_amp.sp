* shaper_amp: two-stage Miller amplifier, used as A1, A2, A3
.subckt shaper_amp INN INP OUT IBA VDD VSS ccw=24u
* BIAS (IBA, 1 uA sunk by the bias block)
xmb   IBA IBA VDD VDD sg13_hv_pmos w=4u l=4u ng=1 ; diode, long L: stiff mirror
* tail 2 uA, two units
xmt1  T   IBA VDD VDD sg13_hv_pmos w=4u l=4u ng=1 ; tail unit 1
xmt2  T   IBA VDD VDD sg13_hv_pmos w=4u l=4u ng=1 ; tail unit 2
* INPUT PAIR (PMOS: low 1/f, common mode 0.3..0.9 V)
xmi1  D1  INN T T sg13_hv_pmos w=20u l=1u ng=4 ; inverting input, diode side
xmi2  D2  INP T T sg13_hv_pmos w=20u l=1u ng=4 ; weak inversion, gm 28 uS
* MIRROR LOAD (0.5 uA per square)
xml1  D1  D1  VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; mirror diode
xml2  D2  D1  VSS VSS sg13_hv_nmos w=4u l=2u ng=1 ; mirror output
* SECOND STAGE (4 uA, same density: no systematic offset)
xmo   OUT D2  VSS VSS sg13_hv_nmos w=16u l=2u ng=4 ; gm2 80 uS, pole above crossover
xmp1  OUT IBA VDD VDD sg13_hv_pmos w=4u l=4u ng=1 ; load unit 1
xmp2  OUT IBA VDD VDD sg13_hv_pmos w=4u l=4u ng=1 ; load unit 2
xmp3  OUT IBA VDD VDD sg13_hv_pmos w=4u l=4u ng=1 ; load unit 3
xmp4  OUT IBA VDD VDD sg13_hv_pmos w=4u l=4u ng=1 ; load unit 4: sources 4 uA
* COMPENSATION (ccw: side of the Miller cap; crossover about 3 MHz)
xcc   D2  CZ  cap_cmim w={ccw} l={ccw} ; Miller cap
xrz   CZ  OUT VSS rppd w=0.5u l=60u ; nulling resistor, about 3/gm2
.ends shaper_amp
