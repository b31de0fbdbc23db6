dulfe: design-review table
==========================

The findings of the plan's review (DR1..DR11), of the review of the revision after the
first cut (DR12..DR16) and the revision's own items (AR1..AR7), as listed in the
architecture's "Revision after the first cut" and the design review of the plan. For each:
the case that fails, its severity, the fix or the reason for none, the test or run in this
project that covers it, and its status now. Every figure is from the schematic (no block
is drawn yet) and names its run; "run 491dc7c" is the whole `signoff run
signoff/dulfe.toml` on commit 491dc7c (2026-12-24), and "CI b1f49a0" the clean-clone
`.ci/run` of commit b1f49a0 that the README's results table quotes.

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
     - run 491dc7c: OUT rises at every corner, 17.28..22.64 mV/fC; the planted fault is caught (fails function_tt)
   * - DR2
     - signal and leakage signs contradicted
     - a bench drawing current into IN steps CSAOUT down and OUT 1 V below VBL
     - serious
     - both are conventional current out of IN (benches/detector.sp)
     - every pulse bench fails unless CSAOUT and OUT rise
     - run 491dc7c: every pulse bench's rise check passed wherever it had a point (CSAOUT step 29..36 mV at 5 fC)
   * - DR3
     - gain chain did not close
     - equal ICONs give 2 mV/fC
     - serious
     - A2 = A3 = 3 by unit counts, k = 1.0
     - function_tt, function, gain rows
     - run 491dc7c: 17.28..22.64 mV/fC over every corner, charge and temperature: met
   * - DR4
     - ICONf1's idle noise on SUM1 uncounted
     - class-A ICONf1 at 260 nA adds 250..400 e-
     - serious
     - one-sided ICONf1 idling at about 11 nA from a 100 nA mirror input
     - noise bench's block shares and five largest devices; enc row at -40, 27, 85 C
     - run 491dc7c: enc 179..240 e- (met); the SUM1 line is still over its 80 e- (BLH 114 e-, slow 85 C): open as enc_budget_lines
   * - DR5
     - BLH loop speed followed the leakage; a one-way sink locks up
     - T_BLH 1000x over 10 pA..10 nA; at 10 pA an offset opens the loop
     - serious
     - two-way linear V-to-I, 20.8 nA pedestal, sink to about 260 nA
     - loops bench at 10 pA, 100 pA, 10 nA; enable at 10 pA and 10 nA; leakage row
     - run 491dc7c: BLH loop 86.7..88.0 degrees at 43..47 Hz at 10 pA, 100 pA and 10 nA at tt, slow, fast; startup and leakage rows met
   * - DR6
     - power-down left IN, IREF and the hold node floating
     - IN runs down at 2 V/ms at 10 nA
     - serious
     - VGF and CSAOUT held from always-on replicas, IN clamped, IREF into a dummy diode, VH preset, OUT at VSS
     - enable bench from the EN-low point at 10 pA and 10 nA; standby current
     - CI b1f49a0: every EN-low point converged (gmin stepping, or the supply ramp at slow, -40 C); standby 23.6..28.3 uA; startup met
   * - DR7
     - peaking time over 7.5 us at slow, 85 C
     - 6.0 x 1.1 x 1.1 x 1.011 = 7.34 us before non-RC terms
     - serious
     - tp centred at 5.85..5.9 us at tt with the real amplifiers
     - peaking_time row at -40 and 85 C
     - run 491dc7c: 4.72..7.21 us at every corner and both temperatures: met
   * - DR8
     - amplifier bandwidth of 30/tau detunes the pole set
     - negative lobe of 1.2..2.2% near 5 tau
     - serious
     - each amplifier's loop bandwidth >= 60/tau; pole set measured as built
     - loops bench margins; tail and peaking_time rows
     - run 491dc7c: A1 58.3..60.4, A2 89.2..104.0, A3 54.0..66.0 degrees at every corner and leakage: met; tail rows met in 30 of 32 samples
   * - DR9
     - gain centred high for the fast corner
     - cap_cmim x0.9: 23.1 mV/fC at fast
     - serious
     - gain centred on the corners' spread by an 18.89 ratio (Cf, Mf at 100.6% of a unit)
     - function and gain rows at every corner
     - run 491dc7c: 17.28..22.64 mV/fC: met (margin about 1.6% at both ends)
   * - DR10
     - undershoot budget used wrong inputs
     - tau ratio, BLH and PZ terms summed to 1.28%
     - serious
     - tau ratio +-2%, BLH <= 0.37%, PZ <= 0.3%
     - undershoot and baseline_30us rows, 16 mismatch samples at -40 and 85 C
     - CI b1f49a0, tt, 16 samples at -40 and 85 C: 32 of 32 measured, residue at most 0.297% (met), undershoot 0.008..1.320% with 5 samples over 1% on the new draws (open, DR27)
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
     - run 491dc7c: V1 within ICONf1's range in every tail sample with a point; the BLH's own offset cut to -5.0..+6.7 mV at OUT (design-notes item 22; was up to 32 mV)
   * - DR13
     - class-A ICONs after S1 cannot meet their noise line
     - SUM2 alone about 140 e-
     - serious
     - every ICON after S1 one-sided, 25..75 nA idle, idles cancel on SUM2 and SUM3
     - noise bench's five largest devices; nonlinearity at 0.5 fC; tail rows
     - ICONs after S1 93 e- against 80 (scratch, tt): open; nonlinearity 0.094..0.193% (run 491dc7c)
   * - DR14
     - the wake-up fallback gives no operating point to .noise and .ac
     - a transient start is no Newton point
     - serious
     - benches/wake.inc: Newton from ngspice's start, else from the run's own wake-up; net names only committed
     - enc, csa_stability, loop_stability rows at slow, -40 C and 10 nA
     - CI b1f49a0: Newton's point from the woken state for noise, csa_loop, loops and enable at every corner, temperature and leakage; the transient rows need none (DR18): met on the schematic
   * - DR15
     - neither BLH preset settles both leakages in 20 ms
     - 23..28 ms with the typical preset; VDD preset ends past the floor
     - serious
     - VH preset mid-span, two-way boost of about 15 nA stopping 0.13 V from VBL, delayed upward
     - enable bench at 10 pA and 10 nA, every corner (startup)
     - run 491dc7c: settled at tt, slow and fast, 10 pA and 10 nA (3.7..9.2 mV of 10): met; down-boost now from about 90 mV (design-notes item 23)
   * - DR16
     - zero-bias pseudo-resistors neither filter nor settle over temperature
     - 33 Mohm on 18 pF; 10^3..10^4 spread over temperature
     - moderate
     - current-biased MOS resistors (load gates 40..55 Hz, VBL about 50 Hz); VR1, VCN, VSR not filtered
     - noise bench's bias share at -40 and 85 C; enable at -40 C
     - bias share 48 e- (slow 85 C, run 491dc7c); VR1, VCN, VSR unfiltered (open)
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
     - ENC 179..240 e- (run 491dc7c) against 662 before; see DR16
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
     - front end within -0.13..+0.20%; the shaper's term +1.8% at fast, 85 C (open); gain row met at slow (17.49, 17.82 mV/fC, run 491dc7c)
   * - AR6
     - gain against leakage
     - 4.2% at fast, 85 C
     - serious
     - CSA compensation 0.34 pF; a VGF buffer fast enough to damp the reset (at 1 uA it rang at 150 kHz; 10 uA, then 5 uA since DR34)
     - leakage row at every corner
     - run 491dc7c: 0.01..1.67% at every corner and both temperatures: met
   * - AR7
     - wake-up
     - 'timestep too small' at tt and slow; BLH 64 mV high at fast
     - serious
     - as DR15
     - enable bench (startup)
     - see DR15

Operating point, lock and run time (DR17..DR19, DR24, DR26, DR27)
-----------------------------------------------------------------

The findings of the review of the corners landing and of the trials on the tail rows that
this landing answers, with the lock and the core's own configuration. "CI b1f49a0" is the
clean-clone `.ci/run` named in the README's results table; docs/design-notes.md, channel
items 27 to 35, has the detail.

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
   * - LK1
     - main fails its own lock check
     - the locked limits hold shaper_core.limits.toml, the project did not: lock fails on every run
     - serious
     - the equal copy in signoff/, signoff/shaper_core.toml (kind analog, layout = "") with the bench core
     - the lock check of both configurations in every CI run
     - CI b1f49a0: lock passed in both configurations (signoff lock passes too): met
   * - CB1
     - the core alone has no DC point at -40 C
     - benches/core.sp at tt, slow and fast, -40 C: Newton, gmin and source stepping fail; the transient fallback lands 300..390 mV from VBL
     - moderate
     - the point found by gmin stepping at 90 C and carried down by a DC sweep of the temperature; Newton at the run's temperature from the sweep's last step on every net (benches/core_nodes.inc)
     - core_peaking_time/schematic at every corner at -40 and 85 C
     - CI b1f49a0: core_peaking_time/schematic 4.69..7.17 us at every corner at -40 and 85 C, Newton's point at every run's temperature: met on the schematic; the drawn core is the next step (pending)
   * - DR17
     - the power-down state has no DC point that Newton finds at slow and cold
     - EN low, ss, 3.0 V, -40 C: Newton, gmin and source stepping fail, and every bench started from a supply-ramp transient that stopped in a few runs in a hundred
     - serious
     - the EN-low point by gmin stepping wherever it converges (tt, fast; the ramp stays at slow, -40 C); IREF sunk by a cascode NMOS mirror in the bench (DR26); power-down itself unchanged
     - every bench's wake-up; tail rows with 32 samples
     - open in part: CI b1f49a0 has every run's start and no stopped power-up; slow, -40 C still takes the transient point, which the sign-off notes on each bench (newton_nan)
   * - DR18
     - Newton fails from a settled wake-up in one mismatch sample
     - tail sample 9, tt, -40 C: Newton lands with VBL down and OUT 241 mV low
     - serious
     - the transient rows take their charges in the woken channel, from .ic of the wake-up's end, and need no Newton point; .noise and .ac keep Newton's point
     - undershoot and baseline_30us with 32 of 32 samples
     - CI b1f49a0: 32 of 32 tail samples measured; baseline_30us met (at most 0.297%), undershoot measured on all and open (DR27): met
   * - DR19
     - the operating point costs most of the sign-off
     - 36 minutes on 8 cores on commit 5315ca7 (aim 30), the operating point about 85 s of a 130..160 s channel run
     - moderate
     - no failed Newton or source stepping at the EN-low point, the wake-up's last 19 ms with 10 us steps, no Newton point for the transient rows; the step hold stays (design notes, item 33); no corner, temperature or sample dropped
     - the whole run's time in the README, from the CI log
     - CI b1f49a0: 21.2 minutes for the whole job, both configurations included (aim 30); start 87% of the CPU seconds: met then; CI 94cec4f, the same netlists, 34.7 minutes with 1.7 times the CPU seconds for the same decks (design notes item 40): open, the time is the machine's that hour, not watched by any row
   * - DR24
     - the first step's pending rows would fail the run
     - with layout = "", drc, lvs, pex and lef are N/A, and a pending row on any of them fails
     - moderate
     - signoff/pending gains shaper_core:spec:core_peaking_time only, keeps shaper_core_layout and fault_layout, and has no row on drc, lvs, pex or lef
     - .ci/run with the core's configuration on the schematic core
     - CI b1f49a0: SIGNOFF OPEN for shaper_core with that row alone; drc, lvs, pex and lef N/A: met
   * - DR26
     - the EN-low supply ramp stops at the reference input
     - tail sample 2 at -40 C: the ramp stops at IREF, which the bench sank with an ideal 5 uA source
     - serious
     - IREF sunk by a cascode NMOS mirror (benches/detector.sp); the EN-low point a DC point where gmin stepping finds it; IBBLH decoupled by 2.5 pF, so the BLH's stacks turn on gently at the wake-up (spice/blh.sp)
     - tail rows, 16 samples at both temperatures, every sample measured
     - CI b1f49a0: every tail sample at both temperatures gave a value: met
   * - DR27
     - the undershoot row has no margin under mismatch
     - new draws (the bench's mirror and the IBBLH decoupling add devices) give samples over 1% of 1 V
     - serious
     - see DR27 in the next table
     - tail rows at both temperatures, on the lock's draws and on seed 2
     - open: CI b1f49a0 gave 0.008..1.320% over 32 samples, 5 over 1%; see DR27 below

Matched ratios under mismatch (DR27..DR33)
------------------------------------------

The trials on the tail rows (DR27, DR28) and the review of the plan's matching budget
(DR29..DR33). "Run 95fd3bd" is the whole `signoff run` of signoff/dulfe.toml on a scratch
copy of commit 95fd3bd, the fifth sizing attempt, which was not kept; "tail run" the tail
bench alone on this tree, on the lock's draws and with `--seed 2` (the README's "tail run").
docs/design-notes.md, items 36 to 39, has the detail.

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
   * - DR27
     - the undershoot row has no margin under mismatch
     - tail bench, tt, 16 samples: 0.008..1.320% of 1 V at -40 and 85 C, 5 of 32 over 1% (CI b1f49a0)
     - serious
     - its main carrier found: ICONf1's output unit, tau1 against tau2 and tau3, 2.6 mV of the core's 3.0 mV a sigma at 85 C. Tried: ICONf1 at 2u/12u and 30 nA a unit with tau1 centred (ICONf1's R 9.5% long), in the fifth attempt
     - undershoot row, 16 samples at both temperatures, in every CI run; seed 2 in the design notes
     - open: run 95fd3bd gave 0.010..0.459% (none over 0.75%), but that design failed two other rows and was not kept; this tree (first-cut units): 0.008..1.320%, 5 of 32 over 1%, on the lock's draws; 0.007..1.157%, 3 over 1%, on seed 2
   * - DR28
     - the shaper's matched ratios spread the gain by 3 to 6% sigma
     - tail bench, tt, 16 samples, 50 fC: 3.4..5.5% sigma over the draws tried, the CSA's step within +-0.16%
     - serious
     - five sizings tried (design notes items 37 and 38); none kept yet
     - gain_spread, the project's row on tail.gain_mv_fc (sigma/mean, 16 samples, both temperatures, stretch), in every CI run; seed 2
     - open: 4.36% at -40 C and 3.52% at 85 C on the lock's draws, 2.58 and 2.13% on seed 2 (tail run, first-cut units); run 95fd3bd reached 1.57% at -40 C and 1.25% at 85 C
   * - DR29
     - the budget's error rule is the idle's, not the signal's
     - sigma(Vt)/(n UT) gives 7.4% for a 2u/4u unit; the signal's ratio spreads far less
     - serious
     - tools/mirror_mc.py (tests: tests/test_mirror_mc.py): a unit mirror's ratio error over the signal's range, 64 samples; its figure stands beside each ratio's output unit in spice/shaper_core.sp (`make mirror-mc`)
     - tests/test_mirror_mc.py in every CI run
     - met: 2.8% (ICONf1's 10:1), 2.0% (the 10:3 of ICONin2 and ICONin3), 1.1..1.3% (the icon_src copies), 0.9..1.1% (the PMOS 10:1); tried sizes 0.94% (2u/12u 10:1) and 0.48% (2u/16u 10:3)
   * - DR30
     - the first suspects were the wrong devices
     - growing only the one-unit outputs leaves most of the spread
     - serious
     - confirmed on the core bench with a gate offset on one group at a time (design notes item 36): ICONin2 2.0%, ICONf1 1.8%, ICONin3 1.5% of a 3.25% sigma at 85 C, 89% of the variance. Corrected: a ten-unit array carries 9% (10:1) and 23% (10:3) of its ratio's variance, not half; the PMOS ratios 0.3..0.5%, not 0.8%. The fix proposed (those units 2u/16u at the same idles) raised the gain 11..25% at the corners through the FVF's lag
     - function and gain rows at every corner; peaking_time; gain_spread
     - open: the carriers are confirmed; the units are not resized (DR28)
   * - DR31
     - the undershoot target sat below the plan's own budget, and its main carrier was missing
     - tau1 against tau2 and tau3 through ICONf1's output unit
     - serious
     - as DR27
     - undershoot on the lock's draws and seed 2; again on the extracted core
     - open, as DR27
   * - DR32
     - a printed figure that no row names leaves no record
     - signoff writes values and tables for [[spec]] rows only
     - moderate
     - tail.gain_mv_fc printed by the tail bench; the project's row gain_spread in signoff/dulfe.toml (samples 16, sigma/mean, max 0.015, both temperatures, stretch until met)
     - the row in every CI run
     - met: the row's figure stands in every run's table
   * - DR33
     - 16 samples judge a sigma loosely
     - a true 1.3% reads 1.5% or less with p = 0.83
     - moderate
     - judged on the lock's draws and on seed 2
     - seed 2's record in the design notes and the README
     - met: both draws recorded (tail run); they differ by 1.4..1.8 points of sigma, as 16 samples may

Channel use and large signals (DR34, DR35)
------------------------------------------

"Run 5082d30" is the whole `signoff run signoff/dulfe.toml` on commit 5082d30 that the
README's results table quotes; docs/design-notes.md, items 41 and 42, has the detail.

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
   * - DR34
     - the reset over-discharged at 10 nA
     - fast, -40 C, 50 fC at 10 nA: peak at 4.494 us
     - serious
     - VGF buffer tail 5 uA: slower return, smaller Mf burst
     - peaking_time_leakage, every corner, both temperatures
     - met: 4.66..7.21 us (run 5082d30)
   * - DR35
     - OUT's load and EN at power-up unstated
     - 10 pF on OUT; EN high while VDD rises
     - moderate
     - limits stated in docs/ports.md and the README
     - none; no bench runs either case
     - stated, not simulated
