# Front end (csa, sf_buffer, reset_pz): design notes

Files: spice/csa.sp, spice/sf_buffer.sp, spice/reset_pz.sp. Figures below come
from plain ngspice decks with the kit's tt/ss/ff sections (ss = 3.0 V, -40 C,
res/cap wcs; ff = 3.6 V, 85 C, res/cap bcs). The bench used an ideal 5 pF
detector, ideal leakage and charge sources, ideal IBCSA/IBSF sinks, an ideal
0.6 V source on SUM1, and a VGF replica of one Mf unit (source and bulk at an
ideal 1.10 V VCR, 1 nA ideal sink). These decks are design-time scratch; the
project benches are still to be written.

## Measured (schematic, no wire loads)

| figure | tt | ss | ff |
|---|---|---|---|
| IN (10 pA..10 nA) | 0.595 V | 0.698 V | 0.490 V |
| CSAOUT at 10 pA / 100 pA / 10 nA | 0.914 / 1.008 / 1.192 V (tt) | 1.030 V at 100 pA, 1.171 V at 10 nA | 0.986 V at 100 pA, 1.212 V at 10 nA |
| CSA open-loop gain (OUTHI/IN at 1 Hz) | 100.4..102.0 dB | 100.3..101.4 dB | 100.0..102.1 dB |
| loop crossover, phase margin (10 pA, 100 pA, 10 nA) | 1.68 MHz, 75.0..75.5 deg | 1.94 MHz, 73.2..73.6 deg | 1.47 MHz, 76.9..77.5 deg |
| CSAOUT step at 50 fC, 100 pA | 0.310 V | 0.285 V | 0.341 V |
| SUM1 charge / (20 Q), 50 fC, 100 pA, at 2 us | 0.995 | 0.995 | 0.997 |
| SUM1 charge / (20 Q), 50 fC, 10 nA, at 2 us | 1.005 | 1.004 | 1.006 |
| OUTHI peak at 10 nA + 50 fC, PMOS cascode source | 2.441 V, 2.947 V | 2.484 V, 2.691 V | 2.400 V, 3.208 V |
| VDD current, csa + sf_buffer (incl. the 5 + 1 uA sunk) | 122.9 uA | | |
| ENC estimate from .noise, 100 pA, ideal shaper weighting (tp 5.86 us) | 163 e- (151 circuit, 63 detector shot) | not run | not run |

All devices saturated at the DC points (tt, ss, ff; 10 pA and 10 nA) except the
power-down switch, which is off. In the 10 nA + 50 fC swing the tightest margin
is the PMOS cascode at ss: Vsd 0.21 V against Vds,sat 0.13 V. Mz keeps at least
0.31 V at tt and 0.26 V at ff (CSAOUT - SUM1 at 10 pA).

The ENC figure is an estimate: input-referred current noise from .noise at
SUM1 (divided by N), weighted by the ideal pole set
1/((1+s tau)((1+s tau)^2+k)), tau = 3.8 us, k = 1.1, integrated 1 Hz..100 MHz,
plus 2qI of the 100 pA detector current (the ideal bench source is silent).
It leaves out the noise that the bias block puts on IBCSA.

## Design failures met, cause and fix

1. Load PMOS in triode at the first operating point (Vsd 0.20 V, Vds,sat
   0.27 V). Cause: the PMOS cascode (W/L 80/2) needed Vsg 1.14 V, and the VCP
   diode was sized without it. Fix: wider, shorter cascode (300/1) and a
   retuned VCP diode (w=5u l=8u); load margin now 0.10..0.13 V at every corner.

2. CSA loop, uncompensated: crossover near 10 MHz, next to the follower's
   pole with 3 pF on CSAOUT; phase fell past -220 deg just above crossover and
   the loop gain came back above 0 dB from 25 MHz up to 1 GHz (phase near
   -200 deg there). Fix: two
   cap_cmim units (2.7 pF) on OUTHI; crossover 1.5..1.9 MHz, margin 73..78 deg,
   and the loop gain stays below -11 dB above 5 MHz.

3. Charge into SUM1 1.3% short at 50 fC with a 2 um NMOS cascode. Cause: by
   book-keeping with ammeters on one Mf/Cf unit and one Mz/Cz unit, the unit
   pairs matched to 0.01%, but Cf+Mf delivered only 98.7% of Q to IN; the rest
   came from IN's other capacitance through nodes that follow OUTHI (finite
   cascode gm/gds). Fix: L = 8 um on the cascode (gm/gds about 700): 0.3% short.

4. The first linearity run looked 1.2% nonlinear (SUM1 charge/20Q 1.008 at
   0.5..5 fC, 0.996 at 50 fC) while the CSAOUT step was linear. Cause:
   numerical, not circuit: with reltol = 1e-4 the integrated SUM1 charge has
   errors of a few 1e-5 of the charge stored on IN's 7 pF. With reltol = 1e-5,
   abstol = 1e-15, chgtol = 1e-19 it read 0.9972 at 5 fC and 0.9971 at 50 fC.
   Benches that integrate charge need those options.

5. Series rppd filter (1 Mohm, w=0.5u l=1900u) between the IBCSA diode and
   the load gates made noise worse: ENC 196 e- against 164 e- without it. Cause:
   with about 18 pF of gate and cap its corner is near 9 kHz, and at the
   shaper band its filtered 4kTR (hand estimate 38 nV/rtHz at 30 kHz) is above
   the diode's own noise (hand estimate 20 nV/rtHz). .noise put about 72% of
   the 30 kHz noise power on that resistor. Removed. With an ideal load-gate bias the front
   would give 125 e-: bias noise on the load gates costs about 105 e- rms.

## Open, doubtful or not done

- Power-down at leakage above the VGF replica's current fails. With ENI low
  and CSAOUT tied to VCR, Mf carries at most the replica current (1 nA), so at
  1 nA and 10 nA IN has no DC path and the operating point lands anywhere:
  at 10 nA IN = -0.10 V (tt) and -0.09 V (ff), held only because the floating
  OUTHI drifted up and the follower lifted CSAOUT to 1.19..1.21 V; at 1 nA
  (tt) IN = -2.1 V. At 10 pA, IN sits at 1.09 V (Mf in triode), 0.5 V above
  its operating point (tt, ff). At ss the power-down operating point did not
  converge (ngspice fell back to a transient op: IN = 0.03 V at 10 pA, -8.5 V
  at 10 nA); those values are not to be trusted. The target (IN within a few
  hundred mV at 10 pA and 10 nA) is not met.
  A fix needs either a port or a bias change: (a) an ENI-gated long PMOS from
  VCR to IN (sf_buffer would need IN, or csa/reset_pz would need ENI), or
  (b) a larger replica sink in power-down. Neither is done here.
- In power-down with SUM1 held at 0.6 V, VCR sources 13..18 nA into SUM1
  through the 20 Mz units (20 x the replica current). What holds SUM1 while the
  shaper is off decides whether that flows.
- VGF follows CSAOUT: the 21 Mf/Mz gates give VGF about 11 pF to CSAOUT,
  against the replica's 1 nA. VGF rose 0.94 x the CSAOUT step, so Mf's Vsg
  rises only 17 mV at 50 fC, and CSAOUT decays in about a millisecond at
  100 pA (0.3 mV/us), not 50 us. The SUM1 current stays 20 x the detector
  current (pole-zero by construction). What this does to CSAOUT pile-up at
  20 kHz is not checked; a lower VGF impedance (bias block) would restore the
  planned pole.
- ENC: 163 e- at tt is only a front-end estimate; ss and ff not run. The noise
  on the load gates (IBCSA diode, and the bias block's sink on IBCSA, which the
  ideal bench sink leaves out) is the largest share that can be removed. A
  GOhm-class filter on the load gates would remove most of it. It would need a
  fast-settle path at enable, which needs ENI in csa.
- CSAOUT per decade of leakage: 93 mV at tt (n about 1.56), not the 78 mV
  assumed.
- Start-up from the power-down state, the crossings (slow-cold, fast-hot at
  low supply), mismatch runs, and wire loads are not run.

## spice/csa.sp: the block in short (moved from the netlist's opening comment)

IN    detector node (gate of the NMOS input device)
OUTHI high-impedance output (drives the source follower in sf_buffer)
IBCSA gate bias of the PMOS load (filtered, from a 5 uA unit diode in the
      bias block; mirrored x20 to 100 uA); at VDD while EN is low
Signal: charge out of IN pulls IN down, OUTHI goes up.
Current: 100 uA in the input branch, about 8 uA in the two cascode bias
branches.
Open-loop gain about 100 dB; loop crossover 1.5..1.9 MHz with the
5 pF detector, 150 fF Cf and 3 pF Cz on CSAOUT (phase margin 73..78 deg, design-time
decks; the channel run gives 74.8 deg at tt with Cz = 2.85 pF, N = 19).

## spice/sf_buffer.sp: the block in short (moved from the netlist's opening comment)

power-down switch that holds CSAOUT at VCR while ENI is low.
OUTHI  CSA output (gate of the follower)
CSAOUT follower output: drives Cf, Cz (3 pF to SUM1) and the sources of Mf/Mz
IN     detector node (only the power-down clamp touches it)
IBSF   1 uA sunk from this pin by the bias block
ENI    enable, VDD-level, high = on
VCR    ~1.1 V always-on reference (sources >= 20 nA)
An NMOS follower: a positive step (the signal) is driven by the follower
itself, not slew-limited by the 8 uA sink; only the slow Mf decay returns
through the sink.

## spice/reset_pz.sp: the block in short (moved from the netlist's opening comment)

copy Mz = N*Mf, Cz = N*Cf as separate unit instances (each instance
draws its own mismatch): 19 Mz and 19 Cz units; Cf and Mf are the unit
at 100.6%, so N = 18.89 and the gain centres on the corners' spread
(design-notes, channel item 20)

CSAOUT follower output (sources and wells of Mf/Mz, bottom plates)
IN     detector node (Mf drain, Cf top plate)
SUM1   shaper virtual ground (Mz drains, Cz top plates)
VGF    gate of Mf/Mz, from a replica of one Mf unit in the bias block
VDD    no device connects to it here (kept from the port list)
Units: cap_cmim w=l=10u is 150 fF (+1.6 fF of edge); PMOS w=34u l=10u
ng=4 is 340 um^2 >= 330 um^2 (Mf 334 um^2), 1 sigma about 0.8% (DR11).
Bottom plates (MINUS) on CSAOUT, the low-impedance node.
