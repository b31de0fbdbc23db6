# Shaper design notes (first cut)

Files: spice/shaper_amp.sp, spice/shaper_core.sp, spice/shaper.sp.
Scratch benches used (not committed): pulse decks (charge pulse into SUM1,
3 pF from SUM1 to 1.1 V, 2 nA leakage into SUM1, ideal DC sink standing in
for the BLH, 2 pF on OUT, ideal 1 uA bias sinks, VBL = 0.90 V) and loop decks
(voltage injection at each amplifier's inverting gate and at ICONk's input
gate).

## Sizes moved from the plan, and why
- A2 = A3 = 3 (three output units against one) and k = 1.0 (ICONk's R is
  three times the feedback ICON's R, 12 unit segments against 4), not 3.1
  and 1.1: 3.1 and 2.8 have no small integer unit counts. For k = 1.0 the
  shape is exp(-x)(1-cos x): peak factor 0.2079, tp = 1.571 tau, 1% return at
  3.39 tp, still never below zero. The gain is kept by C = 1.90 pF
  (4 cap_cmim units 17.8u x 17.8u) instead of 2 pF.
- Class-A ICONs have a differential output (sink from one side, source from
  the other through a 1:1 PMOS mirror), so Req = 2.5 R with 5 M2 units per
  side and R = 4 segments (about 784 kohm); ICONf1 is one-sided, 10:1,
  R = 1 segment. Both give Req of about 1.9 Mohm.
- The amplifiers' references: A1 from VSR (made in the core, a PMOS diode at
  1 uA, 0.60 V at tt, 0.74 V at ss, 0.47 V at ff); A2 and A3 from VBL.
  V1 rests at VR1 = VBL + Vsg (PMOS follower in the core).

## Design failures met, cause and fix
1. Operating point latched with SUM1 at 7 V and V1 at 0 V. Cause: in
   shaper_amp the inverting input was on the D2 side of the first stage;
   with the inverting output stage that side is the non-inverting input.
   Fix: INN on the mirror's diode side (xmi1).
2. .op fails (gmin and source stepping both fail); ngspice's default
   transient op (10 us) then stops in a non-equilibrium state. Cause: a chain
   of high-gain loops with microsecond time constants. Fix in the benches:
   `optran 0 0 0 100n 1m 0` before `op`, then print and check the operating
   point (SUM1 = VSR, V1 near VR1, V2 and OUT near VBL). Any bench that runs
   this shaper needs it.
3. A1 rang at about 5.5 MHz after a charge (V1 overshot to 0.67 V for
   0.53 V at 1 pC). Cause: Miller cap too small (ccw=8u is 96 fF, not the
   0.3 pF wanted). Fix: ccw=14u (0.29 pF): loop crossover 3.27 MHz, phase
   margin 57 degrees.
4. A3's loop crossover was 2.25 MHz (< 2.5 MHz) with ccw=28u. Fix: ccw=24u
   for A2/A3: A3 2.83 MHz, 61 degrees.
5. First ICON trial: the cascoded output sink went into triode with its
   drain at 0.5 V and the cascode gate at 1.4 V (cascode source 0.62 V).
   Fix: SUM2 and SUM3 sit at VBL (0.9 V); ICONf1's output (on SUM1) is not
   cascoded and its M2 cascode gate VCN1 = VSR + Vgs of a replica, so the
   M2 drains sit at SUM1's level.
6. NMOS channel-length modulation is 1..2 %/V at L = 4..8 um: an M2 array
   with its drain on the moving follower node X would make 0.5 % gain
   nonlinearity. Fix: NMOS cascodes (gate VCN = VBL + Vsg) between X and
   every M2 array, and on every output unit.

## Open points
- Power: 48 uA from VDD at tt (amplifiers 3 x 7 uA, core about 27 uA, over
  the 25 uA first-cut allowance). Most is class-A ICON idle current and
  ICONf1's reference side (4 uA); a larger unit R would cut it.
- Gain at tt is 20.2..20.5 mV/fC, 2..4 % above the 19.7 centre; fast corner
  22.7 mV/fC (limit 23.0). Recentre C and R segment length.
- Not yet run: loops at ss/ff, the temperature crossings, seven-charge
  linearity, mismatch, noise (VBL's noise reaches S2/S3 and, through VR1,
  S1's ICONs), the 10 pA and 10 nA leakage cases.
- ICONf1 stays on only while V1 is less than about 10 mV above VR1 (its
  idle current times Req); its idle is the difference of a 0.30 uA source
  and a 0.25 uA sink, sensitive to mismatch.

## spice/shaper_core.sp: the block in short (moved from the netlist's opening comment)

Six ICON cells (V-to-I converters: rppd R between two regulated
flipped-voltage-follower nodes, NMOS/PMOS demagnifying mirrors), the
three integration capacitors and the core's bias from IBICON.

Pole set (all three stages share tau = Req*C):
  unit resistor segment: rppd w=0.5u l=377u (about 196 kohm)
  ICONs after S1: one-sided (icon_pair), R = 1 segment, 10 M2 units on the
    mirrored side, each output unit copies 1/10 of it: Req = 10*R
  ICONf1: R = 1 segment, one-sided, 10 M2 units : 1 output unit: Req = 10*R
  C = 4 cap_cmim units 17.8u x 17.8u = 1.90 pF
  Gains by unit counts: ICONin2/ICONin3 have 3 output units: A2 = A3 = 3;
  ICONk has R = 3 segments: k = A3/3 = 1.0.
  Impulse response exp(-t/tau)*(1-cos(t/tau)), tp = 1.571 tau,
  peak factor 0.2079: gain = (20/C)*9*0.2079 = 19.7 mV per detector fC.
Signs: ICONf1..3, ICONin2, ICONk are "+" (resistor-like), ICONin3 is "-"
(it sinks for V2 rising), so OUT rises.
One-sided (AR3): each ICON's output conducts in its signal's direction only,
from an idle of 25..75 nA: V1 only falls, OUT only rises, V2 rises with a
reverse lobe of 4..5%. The idles cancel at each node: on SUM2 ICONf2 (50) +
ICONk (25) source what ICONin2 (3 x 25) sinks; on SUM3 ICONf3 (75) what
ICONin3 (3 x 25) sinks. Range against the signal before a cell cuts off:
idle x Req = 49 mV (V1 up, V2 down for ICONin3), 98 mV (V2 down, ICONf2),
147 mV (OUT down).

Ports: SUM1..SUM3 virtual grounds, V1 V2 OUT stage outputs, VBL baseline
reference (gate loads), VSR reference of A1 (made here), IBICON 1 uA sunk
by the bias block.
---------------------------------------------------------------------
one one-sided ICON pair: two flipped voltage followers X (gate IN) and XR
(gate REF), R between their sources XA/XB; DA/DB gates of the M2 arrays.
Side currents: M2a = I0a - IR, M2b = I0b + IR, IR = (IN - REF)/R.
na, nb: 0.25 uA fingers of each side's X source (Ib = 0.25 uA + I0). The
mirrored side gets 2..4 fingers (I0 = 0.25..0.75 uA: idle 25..75 nA at
each 1/10 output unit); the other side I0 >= the largest |IR|.
