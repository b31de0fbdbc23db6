dulfe: design-review table
==========================

The findings of the plan's review (DR1..DR11), of the review of the revision after the
first cut (DR12..DR16) and the revision's own items (AR1..AR7), as listed in the
architecture's "Revision after the first cut" and the design review of the plan. For each:
the case that fails, its severity, the fix or the reason for none, the test or run in this
project that covers it, and its status now. Every figure is from the schematic (no block
is drawn yet) and names its run; "CI run" is the `signoff run signoff/dulfe.toml` inside
`.ci/run` on a clean clone of commit 1d95cd1; "run 81ff748" is the whole `signoff run` on
commit 81ff748, recorded in the README's results table.

.. list-table::
   :header-rows: 1
   :widths: 5 20 20 7 20 18 20

   * - id
     - finding
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
     - status now
   * - DR1
     - ICON signs unstated; as drawn the S2/S3 loop is positive feedback
     - three inverting stages with resistor-like ICONs latch in about 80 us; OUT clips at 35 fC
     - serious
     - ICONin3 inverting (it sinks for V2 rising), every other ICON resistor-like
     - every pulse bench fails unless CSAOUT and OUT rise; planted fault tests/faults/iconin3_sign.patch must fail function_tt; loops prints the A2 and A3 breaks
     - met at tt: OUT rises, 19.61..20.17 mV/fC (CI run); the planted fault voided the run in the CI run (a crash, no catch) and fails function_tt with 0 mV/fC after the channel bench's fix (single run on a patched copy)
   * - DR2
     - signal and leakage signs contradicted
     - a bench drawing current into IN steps CSAOUT down and OUT 1 V below VBL
     - serious
     - both are conventional current out of IN (benches/detector.sp)
     - every pulse bench fails unless CSAOUT and OUT rise
     - met where benches have a DC point (CSAOUT step 33 mV at 5 fC, tt, 85 C, pulse bench)
   * - DR3
     - gain chain did not close
     - equal ICONs give 2 mV/fC
     - serious
     - A2 = A3 = 3 by unit counts, k = 1.0
     - function_tt, function, gain rows
     - met at tt (19.61..20.17), tt 85 C 20.17, fast 85 C 22.67, fast -40 C 22.08 mV/fC; slow: no DC point
   * - DR4
     - ICONf1's idle noise on SUM1 uncounted
     - class-A ICONf1 at 260 nA adds 250..400 e-
     - serious
     - one-sided ICONf1 idling at about 11 nA from a 100 nA mirror input
     - noise bench's block shares and five largest devices; enc row at -40, 27, 85 C
     - open: enc 207 e- at tt, 27 C (noise bench, single run), BLH 99 e-, ICONf1's output 38 e-: the SUM1 line is over its 80 e-; other corners not yet from the bench
   * - DR5
     - BLH loop speed followed the leakage; a one-way sink locks up
     - T_BLH 1000x over 10 pA..10 nA; at 10 pA an offset opens the loop
     - serious
     - two-way linear V-to-I, 20.8 nA pedestal, sink to about 260 nA
     - loops bench at 10 pA, 100 pA, 10 nA; enable at 10 pA and 10 nA; leakage row
     - block runs: T_BLH 3.17..3.68 ms, margin 89.9..90.2 degrees at tt, slow and fast; loops and enable benches at slow: no DC point
   * - DR6
     - power-down left IN, IREF and the hold node floating
     - IN runs down at 2 V/ms at 10 nA
     - serious
     - VGF and CSAOUT held from always-on replicas, IN clamped, IREF into a dummy diode, VH preset, OUT at VSS
     - enable bench from the EN-low point at 10 pA and 10 nA; standby current
     - EN-low point converges (by a transient at tt, 27 C); standby 11..17 uA (block runs); at slow the wake-up stops near the EN edge
   * - DR7
     - peaking time over 7.5 us at slow, 85 C
     - 6.0 x 1.1 x 1.1 x 1.011 = 7.34 us before non-RC terms
     - serious
     - tp centred at 5.85..5.9 us at tt with the real amplifiers
     - peaking_time row at -40 and 85 C
     - tt 85 C 5.98 us, fast 85 C 4.87 us (pulse bench); slow 85 C 7.19 us in scratch runs; slow -40 C: no DC point
   * - DR8
     - amplifier bandwidth of 30/tau detunes the pole set
     - negative lobe of 1.2..2.2% near 5 tau
     - serious
     - each amplifier's loop bandwidth >= 60/tau; pole set measured as built
     - loops bench margins; tail and peaking_time rows
     - loops bench (fixed after run 81ff748, single runs): A1 58.5..60.3, A2 89.2..104.0, A3 54.0..66.0 degrees at tt, slow, fast; 10 nA at slow and fast not yet measured (open)
   * - DR9
     - gain centred high for the fast corner
     - cap_cmim x0.9: 23.1 mV/fC at fast
     - serious
     - gain centred on the corners' spread by an 18.89 ratio (Cf, Mf at 100.6% of a unit)
     - function and gain rows at every corner
     - run 81ff748: 17.27..22.61 mV/fC over every corner, charge and temperature: met (margin about 1.6% at both ends)
   * - DR10
     - undershoot budget used wrong inputs
     - tau ratio, BLH and PZ terms summed to 1.28%
     - serious
     - tau ratio +-2%, BLH <= 0.37%, PZ <= 0.3%
     - undershoot and baseline_30us rows, 16 mismatch samples at -40 and 85 C
     - run 81ff748, tt, 16 samples at -40 and 85 C: 28 of 32 measured, undershoot at most 0.89%, residue at most 0.215%; 4 samples OUT 21..32 mV above VBL, outside the benches' check (open)
   * - DR11
     - PZ matching area basis wrong
     - 100 um^2 units give a 3.2% worst ratio error
     - serious
     - each Mf/Mz unit 340 um^2, separate instances (Mf 98.3% of a unit)
     - tail rows under mismatch; leakage row
     - sized as found; tail rows under mismatch: see DR10
   * - DR12
     - two-sided ICONf1 too noisy; BLH range short
     - 188 e- on SUM1; BLH sources 31 nA against a 15.6 nA pedestal
     - serious
     - offset at V1 cut by one-sided ICONs after S1; ICONf1 one-sided with about 11 nA idle; pedestal 20.8 nA, sink about 260 nA
     - tail bench prints op_v1_mv (V1 - VR1) in every sample; noise bench's SUM1 share; leakage row at 10 nA
     - run 81ff748: every one of the 32 tail samples has Newton's point with V1 inside ICONf1's range; 4 fail on OUT's offset (the BLH's, open)
   * - DR13
     - class-A ICONs after S1 cannot meet their noise line
     - SUM2 alone about 140 e-
     - serious
     - every ICON after S1 one-sided, 25..75 nA idle, idles cancel on SUM2 and SUM3
     - noise bench's five largest devices; nonlinearity at 0.5 fC; tail rows
     - ICONs after S1 93 e- against 80 (scratch, tt): open; nonlinearity 0.014..0.25% with no kink (scratch)
   * - DR14
     - the wake-up fallback gives no operating point to .noise and .ac
     - a transient start is no Newton point
     - serious
     - benches/wake.inc: Newton from ngspice's start, else from the run's own wake-up; net names only committed
     - enc, csa_stability, loop_stability rows at slow, -40 C and 10 nA
     - run 81ff748: Newton's point at every corner and temperature for channel, pulse, linearity, noise; some runs still void by a NaN (leakage tt -40 C, csa_loop slow) (open)
   * - DR15
     - neither BLH preset settles both leakages in 20 ms
     - 23..28 ms with the typical preset; VDD preset ends past the floor
     - serious
     - VH preset mid-span, two-way boost of about 15 nA stopping 0.13 V from VBL, delayed upward
     - enable bench at 10 pA and 10 nA, every corner (startup)
     - run 81ff748: settled at slow (10 pA, 10 nA), tt 10 nA, fast 10 pA; tt 10 pA misses by 156.7 mV (30 ms guess, single run), fast 10 nA has no point (open)
   * - DR16
     - zero-bias pseudo-resistors neither filter nor settle over temperature
     - 33 Mohm on 18 pF; 10^3..10^4 spread over temperature
     - moderate
     - current-biased MOS resistors (load gates 40..55 Hz, VBL about 50 Hz); VR1, VCN, VSR not filtered
     - noise bench's bias share at -40 and 85 C; enable at -40 C
     - bias share 38 e- at tt (scratch); VR1 14, VCN 31, VSR 21 e- unfiltered (open)
   * - AR1
     - offsets and S1's range
     - V1 rested 28 mV below to 26 mV above VR1; slow tails, latches
     - serious
     - as DR12; anti-latch path removed
     - tail bench op_v1_mv under 16 samples at both temperatures
     - see DR12
   * - AR2
     - bias and reference noise
     - about 500 e- from the bias chain, 120 e- from VBL
     - serious
     - as DR16
     - noise bench
     - ENC 180..239 e- in scratch runs against 662; see DR16
   * - AR3
     - ICON cells after S1
     - class-A linear only within twice the idle
     - serious
     - as DR13
     - noise and nonlinearity rows
     - see DR13
   * - AR4
     - the DC solution
     - Newton fails from the BLH loop gain of about 150
     - serious
     - as DR14
     - every bench's op check
     - see DR14
   * - AR5
     - gain over the corners
     - terms other than cap_cmim +2.1% at fast
     - serious
     - faster CSA loop, Cf/Mf ratio
     - docs/notes/gain.md stage by stage; gain row at slow
     - front end within -0.13..+0.20%; the shaper's term +1.8% at fast, 85 C (open); gain row met at slow (17.47, 17.79 mV/fC, run 81ff748)
   * - AR6
     - gain against leakage
     - 4.2% at fast, 85 C
     - serious
     - CSA compensation 0.34 pF; VGF buffer at 10 uA (the reset rang at 150 kHz)
     - leakage row at every corner
     - run 81ff748: 0.13..1.65% where measured (tt 85, slow -40/85, fast -40 C); tt -40 C void, fast 85 C no point at 10 nA (open)
   * - AR7
     - wake-up
     - 'timestep too small' at tt and slow; BLH 64 mV high at fast
     - serious
     - as DR15
     - enable bench (startup)
     - see DR15
