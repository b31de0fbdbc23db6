# Baseline holder (spice/blh.sp) and bias network (spice/bias.sp): design notes

First cut. Every figure below comes from plain ngspice decks run on the
schematic. The BLH was run against an ideal deck-only stand-in for the
shaper (8.7 Mohm DC transresistance from SUM1 current to OUT, a 4 us low-pass,
SUM1 held at 0.65 V by an ideal source), not the real shaper.

## Topology in short

- bias: IREF always sits on a 5-unit PMOS diode. Always-on 1 uA mirror copies
  feed VCR (1 uA * 1.1 Mohm rppd, buffered by an NMOS follower whose Vgs is
  matched by a diode stacked on the resistor) and the 1 nA VGF sink (8 PMOS in
  series, 8 NMOS in parallel, then 16 NMOS in series). A 1 uA copy that EN
  gates goes into a low-voltage-cascoded NMOS diode. The IB* outputs are
  cascoded unit copies of that diode. VBL is 1 uA * 0.9 Mohm behind a
  1 Mohm / 3.75 pF filter. EN low steers the copy into a dummy diode and pulls
  the NMOS gate and the cascode gate to VSS.
- blh: a degenerated PMOS pair compares OUT with VBL (Rd about 1.2 Mohm). Two
  1/32 mirror stages (4 units in parallel into 8 in series) demagnify its
  current by 1/1024 into Ch = 10 pF. The V-to-I uses two matched NMOS
  followers (VH and VBL, 125 nA each) with R2 = 375 kohm rppd between them.
  The Y side is a flipped voltage follower with a one-Vgs level shift, and
  its shunt is mirrored 8:1 to the SUM1 sink. A 2 nA PMOS pedestal is
  sourced into SUM1. Wake-up: ENB high presets VH to VDD, so the BLH sinks
  hard and OUT starts low. A current comparator (OUT more than about 0.2 V
  below VBL) then pulls VH down at 16 nA, and the last 0.2 V settle linearly.

## Design failures met (cause, fix)

1. The Y flipped follower lost regulation at ff/85 C with low leakage. At
   0.2 nA into SUM1 T_BLH was 32 ms, not 3 ms. Cause: the shunt's Vgs at
   about 10 nA was only 0.34 V while Y sat at 0.33 V, which left M1y with
   8 mV of Vds (triode), so Y followed VBL's small-signal and R2 saw nothing.
   Making the devices weaker (W/L) gained only about 50 mV, because Vgs moves
   by n*UT*ln(W/L) in weak inversion. Fix: an NMOS source follower level
   shift (dy -> g2) between the follower's drain and the shunt and output
   gates. Result: 3.0 ms at ff, 0.2 nA.
2. The BLH noise at SUM1 was about 33 nA of equivalent shot current (2q*I)
   at 10..40 kHz, against a budget of 20 nA for every device on SUM1 together.
   Cause: each follower's voltage noise n*UT*sqrt(2q/I) at 15.6 nA appears
   across R2 and reaches SUM1 divided only by 8. Fix, in part: followers at
   125 nA. That gives about 19 nA equivalent at 20..40 kHz (tt, 2 nA into SUM1),
   now led by the output unit's own shot noise, the follower load current
   mirrored into the shunt, and the ps/nb reference diodes. Still over budget:
   see "Open".
3. After fix 2, T_BLH at 0.2 nA rose to 5.9 ms. Cause: with I_fy = 125 nA,
   I_R at 10 pA is about -108 nA, and the 250 nA X sink minus the 125 nA
   follower current no longer covered it, so M2x turned off and X lost
   regulation. Fix: a 375 nA X sink.
4. ss transient, "timestep too small" at the IBBLH node right after wake-up.
   Cause: the bench stepped an ideal 1 uA source into the PMOS diode on
   IBBLH. Fix (bench): IBBLH is now sunk by an NMOS mirror that ENB gates,
   as in bias.sp.
5. Transient "timestep too small" (reported at a bench node) when the
   wake-up comparator hands over to the linear loop, after fixes 2 and 3.
   Partial fix: 150 fF at the comparator node z and at dx and dy. tt then
   passes. ss at 0.2 nA still stops at 2.44 ms: open.
6. In the channel's wake-up, runs stopped with "timestep too small" 0.5..1.5 us
   after EN rose, where IBBLH fell within about 0.4 us and the inner nets of the
   PMOS stacks on it (mpn, mta, mtb) jumped about 1.2 V. Fix: 2.5 pF from IBBLH
   to VDD (two cap_cmim units), so the line falls over about 3 us. It also holds
   the stacks' gates against VDD steps. Tail bench runs: docs/design-notes.md,
   channel item 33.

## Open / doubtful

- The T_BLH bounds 3..4.4 ms cannot all hold with rppd and cap_cmim. T_BLH is
  proportional to rppd*cap_cmim: the shaper's DC transresistance is itself
  rppd-based, so one resistance cancels and R*C is left. The kit's corners
  give 0.82 (ff, 85 C) to 1.20 (ss, -40 C), a ratio of 1.46 against the
  allowed 4.4/3 = 1.467. That leaves a centring window of about 0.3% at tt,
  and no centring fits the passive crossings (wcs/85 C 1.22 against
  bcs/-40 C 0.80). Measured (AC deck): tt 3.65/3.61/3.33 ms, ss
  4.47/4.43/4.04 ms, ff 2.95/2.87/2.65 ms at 0.2/2/200 nA. The 200 nA drop
  (about -9%) is the NMOS followers' body effect. The shaper's tau scales
  with the same R*C, so the undershoot ratio should hold. Measured undershoot
  at tt, 1.29 pC into SUM1 (1 V pulse): 0.18..0.20%, under 0.37%, because
  the input pair saturates for large pulses.
- The noise is over budget (item 2). Next steps: a low-noise
  (strong-inversion) follower load, an RC filter on the ps/nb gates, or a
  larger R2*K2 (this costs VH swing).
- BLH supply current: 2.36 uA at 2 nA into SUM1, IBBLH included, against a
  budget of 2 uA. It rises to 3.9 uA at 200 nA.
- Wake-up with the fixes 2, 3 and 5 in place has been measured only at tt,
  2 nA: 10.8 ms to within 10 mV. The version before fix 2 measured
  8.8..14.2 ms across tt/ss/ff and 0.2/200 nA.
- The phase margin is about 90 degrees everywhere, but only with the ideal
  shaper stand-in. The real shaper and Mz/ICONf1 on SUM1 have not been run.
- bias levels rest on IREF*R_rppd: VBL is 0.900/0.979/0.820 V and VCR
  1.102/1.197/1.006 V at tt/ss/ff (+-9%). They hold a few % only if the chip's
  IREF is itself V/R_rppd.

## spice/blh.sp: the block in short (moved from the netlist's opening comment)

current that reaches SUM1 (N * I_leak, 0.2 nA .. 200 nA into SUM1).

Loop: OUT -> gm1 (degenerated PMOS pair, demagnified 1/1024) -> hold node VH
on Ch -> linear V-to-I (two matched NMOS followers of VH and VBL with rppd R2
between them, output mirror 1/8) -> current sunk from SUM1 -> shaper
(DC transresistance RT ~ +8.7 Mohm from current into SUM1 to OUT).
  T_BLH = Ch / (RT * Gm1 * Gvi),  Gm1 = 2 / (1024 * (Rd + 2/gm)),
  Gvi = 1 / (n * R2 * 8)   (n: body-effect factor of the NMOS followers)
No term follows the leakage. T_BLH ~ cap_cmim * (Rd + 2/gm): Rd (rppd) and 2/gm
(n*UT/I, I from IBBLH) share the sum about equally, so UT rising with temperature
offsets rppd*cap_cmim falling (fast, 85 C) and the reverse at slow, -40 C.
The output is linear in VH: I_sink = (I_fy + (VH - VBL)/(n*R2)) / 8 (I_fy = 125 nA),
from 0 at the floor (VH about 60 mV below VBL) to about 260 nA; a PMOS pedestal of
20.8 nA is sourced into SUM1. Budget (sigma of the offset at V1 2 mV, 1 nA at SUM1):
  pedestal 20.8 nA >= ICONf1's idle 10 nA + 4 sigma of idle spread and offset (6 nA)
  sink 260 nA >= N x 10 nA (190 nA) + pedestal + 4 sigma

Wake-up: while ENB is high VH is preset to about the middle of its span (one
NMOS diode fed from VDD), OUT is held at VSS. After EN rises a soft two-way boost,
at most about 15 nA into Ch, runs while OUT is more than about 0.15 V from VBL:
down (OUT low) at once, up (OUT high) only after about 40 us, so that the pulses
never trigger it. The down boost flows through a copy of the output sink, so it
fades as the sink nears zero and never takes VH past the floor.

Unit devices (separate instances for every matched unit, never m=):
  UP = sg13_hv_pmos w=2u l=4u   UN = sg13_hv_nmos w=2u l=4u
Series stacks of units (common bulk) act as one longer device: k in series
carries 1/k of one unit at the same gate voltage.

## spice/bias.sp: the block in short (moved from the netlist's opening comment)


IREF: the bench (or the chip's reference generator) sinks 5 uA from this pin.
It always sits on the diode-connected PMOS Mp0 (VDD), so the pin keeps its
DC path in both states and nothing needs a start-up loop.

Unit devices (every matched unit is its own instance, never m=):
  UP = sg13_hv_pmos w=2u l=4u   1 uA per unit at Vsg ~ 1.03 V (moderate inversion)
  UN = sg13_hv_nmos w=2u l=4u   1 uA per unit at Vgs ~ 0.78 V
  L = 4 um: output resistance and matching at 1 uA, Vdsat ~ 0.15 V.

Always on (EN low too):  VCR (1.10 V reference of the CSAOUT level, sources
  and sinks), VGF (replica of one Mf unit on a 1 nA sink, buffered), from three
  IREF mirror branches of 1 uA, 1 uA and 125 nA.
EN high only:  the IB* sinks (1 uA each) and IBCSA (the CSA load gates, filtered).
Always on too: VBL (0.90 V, filtered).
EN low:  the 1 uA copy that feeds the NMOS bias diode is steered into a dummy
  diode, the NMOS bias gate NG is pulled to VSS (every IB* is zero),
  IBCSA is pulled to VDD, VBL stays at its level, ENI is low and ENB high.

Levels rest on IREF*R: VCR = 1 uA * 1.1 Mohm, VBL = 1 uA * 0.9 Mohm (rppd,
+-10% over the kit's corners, +170 ppm/K, unless IREF itself is made as
V/R_rppd on the chip).

Ports (docs/ports.md):
