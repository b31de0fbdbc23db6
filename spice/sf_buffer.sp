* sf_buffer: NMOS source follower OUTHI to CSAOUT, power-down switches

.subckt sf_buffer OUTHI CSAOUT IN IBSF ENI VCR VDD VSS

* ---- follower: w=80u l=1u (8 fingers), weak inversion at 8 uA: Vgs
* 0.84 V at tt with body effect (CSAOUT ~1.0 V); wide to save headroom
* at the CSA output. Output pole (gm+gmb)/C estimated near 15 MHz ----
xmsf  VDD OUTHI CSAOUT VSS sg13_hv_nmos w=80u l=1u ng=8

* ---- bias: IBSF into a PMOS diode, a PMOS copy (1 uA) into an NMOS
* diode, then 8 NMOS units sink 8 uA from CSAOUT ----
xmpd  IBSF IBSF VDD VDD sg13_hv_pmos w=4u l=4u ng=1
xmpc  NBSF IBSF VDD VDD sg13_hv_pmos w=4u l=4u ng=1
* NMOS unit w=2u l=4u: strong inversion at 1 uA for a good ratio; L=4u
* gives a high output resistance on CSAOUT
xmnd  NBSF NBSF VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xms1  CSAOUT NBSF VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xms2  CSAOUT NBSF VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xms3  CSAOUT NBSF VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xms4  CSAOUT NBSF VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xms5  CSAOUT NBSF VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xms6  CSAOUT NBSF VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xms7  CSAOUT NBSF VSS VSS sg13_hv_nmos w=2u l=4u ng=1
xms8  CSAOUT NBSF VSS VSS sg13_hv_nmos w=2u l=4u ng=1

* ---- power-down switch: long PMOS, gate ENI, on only while ENI is low
* (Vsg = VCR = 1.1 V). Bulk at CSAOUT: the VCR-side junction is forward by
* at most VCR - CSAOUT (0.19 V tt, 0.24 V ff at 10 pA) when enabled.
* W = 1 um keeps its junctions small, L = 10 um its off-current. See
* docs/notes/front.md: this switch alone holds IN only while the leakage
* is below the VGF replica's current, hence the clamp below. ----
xmpdn CSAOUT ENI VCR CSAOUT sg13_hv_pmos w=1u l=10u ng=1
* ---- power-down clamp of IN (DR6): the same long PMOS from CSAOUT to IN,
* in parallel with Mf, on only while ENI is low, so IN keeps a DC path to
* VCR at any leakage (10 nA needs only ~0.1 V across it). When enabled its
* off-current flows the same way as Mf's (CSAOUT -> IN), so it can never
* push IN up; it is not mirrored into SUM1, a DC offset the BLH absorbs. ----
xmpin IN ENI CSAOUT CSAOUT sg13_hv_pmos w=1u l=10u ng=1

.ends sf_buffer
