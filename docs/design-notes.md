# dulfe: design notes

Each design failure met so far, its cause and its fix (or why it is still open).
Block-level detail, with the figures of the design-time decks, is in
docs/notes/front.md (csa, sf_buffer, reset_pz), docs/notes/shaper.md
(shaper_core, shaper_amp) and docs/notes/blh_bias.md (blh, bias). Those block
figures come from plain ngspice decks on the schematic with ideal stand-ins for
the neighbouring blocks; they are not sign-off figures.

## Channel (spice/dulfe.sp, all blocks together)

1. **The channel's DC operating point does not converge from ngspice's own start
   (first cut; see item 12 for the method that replaced the committed first guess).** Newton, gmin stepping
   and source stepping all fail on the EN-high channel, and the transient
   fallback ends in a latched state (OUT near VSS, V1 at VDD, IN below VSS).
   Cause, found by replacing blocks with deck-only stand-ins: the baseline
   holder's loop. With the BLH replaced by an ideal transconductance from
   OUT - VBL into SUM1 the channel converges at 0.1 uS and 1 uS (loop gain up
   to about 9) and fails from 10 uS (loop gain about 90) up; the real BLH is an
   integrator. Tried without effect: .nodeset on eleven main nodes, gminsteps,
   srcsteps, itl1, KLU, rshunt, optran from .ic. What works: .nodeset on every
   node from a settled state. A wake-up transient (EN-low operating point, then
   EN high for 25 ms) gave that state at tt, 27 C, 100 pA; tools/nodeset.py
   writes it as benches/nodeset_*.inc, and `make nodeset` refreshes the files
   from the operating point after a circuit change. From that first guess
   Newton converges at tt (27 and 85 C), fast (85 C) and at 10 pA, and does not
   at -40 C, at the slow corner and at 10 nA of leakage, where the benches'
   operating-point check prints their figures as failed. Next: make the DC
   problem well posed in the circuit (a BLH whose DC path Newton can follow),
   or per-condition first guesses.
2. **Wake-up from EN low stopped with 'timestep too small' (open).** Starting
   from the EN-low operating point (which converges), EN rising wakes the front
   in 10 us; the shaper saturates (V1 at VDD) while the BLH, preset to VDD,
   sinks hard; its boost brings the hold node down in about 1.5 ms; when the
   chain left saturation ngspice stopped with 'timestep too small', always
   reported at IREF, at 1.1..1.9 ms, at every corner tried. Tried without
   effect: trapezoidal integration, maxord=2, looser reltol and abstol, a 1 us
   maximum step, gmin=1e-10, 1 pF on IREF. Changes that each moved or removed a
   stop: 10 pF of decoupling on IREF (bias.sp), the BLH's boost made continuous
   (item 9), 37.5 fF on every flipped-follower gate node of the ICONs (item 10)
   and anti-saturation clamps on S2 and S3 (item 5). The wake-up still stops
   at some corners; the enable bench (startup row) shows where.
3. **Latch of the first stage (fixed).** ICONf1 is one-sided (it can only sink
   from SUM1), so with V1 above VR1 S1 had no DC feedback: at wake-up and in
   the DC solution V1 stayed at VDD for milliseconds. Fix: an anti-latch path in
   shaper_core.sp that copies the reference side of ICONf1 and sources the
   excess into SUM1 once V1 is about 0.25 V above VR1; off in normal operation.
4. **BLH at its floor with OUT 35 mV low (fixed).** With a 2 nA pedestal the BLH
   could not source enough into SUM1 to cover ICONf1's idle sink (5..8 nA):
   after a 25 ms wake-up at tt the hold node sat at 0.05 V and OUT at
   0.865 V. Fix: a 15.6 nA pedestal (one unit on the pedestal bias diode). It
   costs noise on SUM1 (the noise bench's BLH share shows how much).
5. **Summing nodes driven out of range in saturation (fixed).** While S1 sat at
   VDD, the ICONs drove SUM2 up to 2.7 V and SUM3 to 1.9..3.1 V, past the PMOS
   input pairs' range; their return coincided with the transient stops. A first
   fix, NMOS diodes from SUM2/SUM3 to VBL, was wrong and was removed: VBL is a
   1 Mohm-filtered reference, and the clamps' current pulled it. Fix: an NMOS
   diode across each of S2's and S3's integration capacitors (virtual ground to
   output), which conducts only when the output falls a Vth below VBL, so the
   amplifier keeps its feedback in overload.
6. **VGF latched at 1.9 V (fixed).** The 1 nA replica alone could not hold the
   gates of the Mf/Mz units (about 11 pF to CSAOUT, and their nA of junction
   and gate current): the DC solution had VGF at 1.9 V, Mf off and IN below
   VSS, and CSAOUT's decay after a charge took about 1 ms (VGF followed 94% of
   the step). Fix: a 1 uA five-transistor OTA in unity gain buffers the replica
   onto VGF (bias.sp). VGF's noise reaches Mf and Mz alike and cancels at SUM1.
7. **Power-down left IN without a DC path above 1 nA (fixed).** With CSAOUT
   held at VCR, Mf (gate at its 1 nA replica) carries only about 1 nA, so at
   10 nA IN ran below VSS. Fix: a second long PMOS in sf_buffer.sp clamps IN to
   CSAOUT while ENI is low (IN = 1.10 V with EN low at tt, 100 pA, from the
   EN-low operating point); its off-current when enabled flows the same way as
   Mf's.
8. **231 uA of standby current in the BLH (fixed).** With ENB high the BLH's
   level-shift follower (gate near VDD) fought the NMOS that pulls the output
   mirror's gate to VSS. Fix: a second ENB switch takes the follower's gate to
   VSS; the BLH then draws 1.1 nA with EN low (tt, EN-low operating point). The
   fight had also started every wake-up from a wrong state.
9. **The BLH's wake-up comparator stopped the transient at its hand-over
   (changed).** Its node swung rail to rail on a current comparison and
   switched the 15.6 nA boost. Now the node carries an NMOS diode that takes
   only the excess of the 125 nA threshold over the input pair's current, and
   the boost stack mirrors that excess (continuous, same 15.6 nA limit).
10. **Flipped-follower loops too fast for the integrator (fixed).** The ICONs'
   local loops had their pole only at the gate node's parasitics; when S2/S3
   left saturation the slow-corner wake-up stopped at 38 us. 37.5 fF on each M2
   gate node (cap_cmim) moved that stop past 1 ms; the loops stay far faster
   than the shaper.
11. **Gain above the window at the fast corner (fixed).** The first channel
   runs gave 20.4..20.6 mV/fC at tt and 23.0..23.3 at fast, 85 C (limit 23),
   18.5 at slow, 85 C (DR9). Fix: N = 19 (19 Cz and 19 Mz units) instead of 20,
   which centres the spread on the window without moving the peaking time.

12. **Committed first guesses replaced by the run's own wake-up (changed; open at
   slow, -40 C).** The generated nodeset files held node voltages of one state (tt,
   27 C, 100 pA) and did not carry to other corners, leakages or mismatch samples
   (AR4). Now every bench includes benches/wake.inc: pass 0 takes Newton's point from
   ngspice's own start; if its check fails (VBL up, OUT within 20 mV of VBL, V1 inside
   ICONf1's range), pass 1 takes the EN-low point, wakes the channel for 30 ms, sets
   one .nodeset parameter per net from the last point (alterparam, then reset: same
   sample) and takes Newton's point from that. Only the net names are committed
   (benches/wake_nodes.inc, generated by tools/wake_nodes.py, checked current by a
   test). Failures met on the way: (a) .nodeset on the 14 main nets was not enough:
   Newton failed from a wake-up that had settled to 2.5 mV (tt, 85 C), and converged
   with every net set; (b) ngspice's default transient fallback turns a failed Newton
   point into a 10 us transient one that can sit near VBL; the fallback is cut to
   0.1 ps, so a failed point lands with VBL near 0 and the check catches it (one
   failed point had OUT 19 mV from VBL, inside the OUT check alone); (c) the EN-low
   point does not converge by Newton at tt, 27 C once the load gates and VBL carry
   current-biased MOS resistors of 100..400 Mohm, so the EN-low point may be a
   transient one (1 ms) that only starts the wake-up; (d) a wake-up of 16 ms left
   OUT 148 mV below VBL at tt, 27 C and Newton failed from it; 30 ms ended 5 mV off
   and Newton converged; (e) with a 20 us maximum step the wake-up stopped with
   'timestep too small' at IREF at 3.7 ms (tt, 85 C); 2 us runs through; (f) the
   first guess's .save lines left .noise and the loop benches' ac analyses with
   nothing to save (no noise figure, no margin in the CI run); those benches now
   save every vector before their small-signal analyses; (g) the wake-up stopped at
   the 1 ns EN edge at tt, -40 C; with a 1 us edge for the first guess it runs
   through (19.75 mV/fC, 5.80 us), the enable bench keeps 1 ns; (h) under the planted
   sign fault there is no operating point, and a word printed in the figure's place
   reads as not measured, which the fault check does not take as a catch; the
   channel bench prints 0 mV/fC there, below every limit of its rows. At ss, 3.0 V,
   -40 C the wake-up stopped near the EN edge and no bench had a DC point there
   (item 19 mends it).
13. **The reset rang at 10 nA (fixed).** leakage_gain was 4.2..4.4% at fast, 85 C.
   Cause, from stage-by-stage runs: at 10 nA Mf's transconductance (about 250 nS)
   with Cf and the VGF buffer's 1..2 us response formed an underdamped loop at about
   150 kHz (CSAOUT +33, -16, +7 mV), and the CSA loop, compensated to 1.5..1.9 MHz,
   did not hold IN at that frequency: about 6% of the charge moved in and out of
   IN's capacitance and N times that into SUM1. Not the cause: Mz/Mf ratio, Mz's
   saturation, the power-down clamp, ICONf1 (S1's time constant from a charge into
   SUM1 is 2.850 us at 10 pA and 2.873 us at 10 nA, fast 85 C). Fix: CSA compensation
   0.34 pF instead of 2.7 pF (crossover 4.3..6.0 MHz, margin 70.8..74.0 degrees), and
   the VGF buffer at 10 uA instead of 1 uA. Scratch runs: 0.38..1.49% at 5 fC over
   the corners with the first fix alone; 0.76% at fast, 85 C with both (block note).
14. **Gain centring with N = 19 whole units (changed).** Gain was 19.37 mV/fC at tt
   against the plan's 19.7. Cf and Mf are now 98.3% of the Cz and Mz units (one
   ratio, 19.33, for both), so tt gives 19.66 mV/fC; slow, -40 C 17.67 and fast,
   85 C 22.20 in scratch runs (docs/notes/gain.md). The units are no longer equal in
   size; their edge terms differ by about 0.2%, which the tail rows under mismatch
   must show harmless.
15. **Class-A ICONs after S1 too noisy, and the offset at V1 too large (fixed, AR1,
   AR3).** Five class-A units on SUM2 at 250 nA gave a 15 mV sigma at V1 and about
   83 e- each. Every ICON after S1 is now one-sided with 25..75 nA of idle (one
   resistor segment, 10:1 mirrored side) and the idles cancel on SUM2 and SUM3.
   A 1:1 PMOS source mirror at that idle raised the gain 4% by its lag; sourcing
   outputs now mirror through a ten-unit PMOS diode (+1.7%).
16. **Bias and reference noise (fixed in part, AR2).** The IB* chain's NMOS diode and
   the CSA load's 20-unit copy of it gave about 500 e-. The CSA load gates are now a
   voltage from a 5 uA load-unit diode through a current-biased PMOS resistor
   (40..55 Hz), VBL a 1 uA branch of 16 units filtered at about 50 Hz by a
   current-biased NMOS resistor. ENC in scratch runs: 180..239 e- over the three
   corners and temperatures (662 in the first cut). Tried and reverted: a filter on
   VCN cut the charge gain 2% (VCN couples to the input device's drain through the
   cascode's Cgs); filters on VR1 and IBICON broke the EN-low point and moved ENC
   by nothing. The first load-gate filter left the gates floating with EN low (4.8 mA
   in that DC point). Open: VR1, VCN and VSR are not filtered to a third of the device
   they protect; the SUM1 line (BLH pedestal, ICONf1) is over its 80 e-.
17. **The anti-latch path went; S1 idles at 10 nA (fixed, AR1).** ICONf1's output
   idles at about 11 nA from a 100 nA mirror input, so S1 stays linear to about 20 mV
   above V1's rest; V1 rested 3.9..8.6 mV below VR1 in every run. The wake-up then
   stopped at tt, 10 pA while V1 left the top rail (nothing sources SUM1 once the BLH
   over-sinks); two long NMOS diodes from V1 to SUM1 clamp it (far outside ICONf1's
   range). Side effect, open: at slow the wake-up now stops near the EN edge.
18. **BLH wake-up (changed, AR7).** VH is preset by an NMOS diode to about VBL +
   0.35 V (mid-span) while EN is low; the boost is two-way, soft, at most about
   15 nA, stops about 0.13 V from VBL, and its upward direction acts only after about
   40 us, so a 50 fC pulse cannot start it (a hand estimate). Pedestal 20.8 nA, sink
   to about 260 nA. T_BLH 3.17..3.68 ms and phase margin 89.9..90.2 degrees in block
   runs at tt, slow and fast.

19. **No DC point at ss, 3.0 V, -40 C; wake-ups that stop at the EN edge (fixed in the
   benches).** Scratch decks of the merged channel (one process each, pass by pass):
   (a) Newton from ngspice's own start, EN high, failed at all seven points tried (tt
   27 and -40 C, ss -40, 27 and 85 C, ff -40 and 85 C), gmin and source stepping
   included, so the benches no longer spend a Newton attempt on it (about 40 s a run);
   (b) the EN-low point without a supply ramp came out as NaN at ss, -40 C (the 1 ms
   transient operating point); KLU in place of Sparse moved the failures (EN-low point
   failed at tt, -40 C; the wake-up still stopped at the edge at ss, -40 C); (c) from a
   sane EN-low point the wake-up still stopped within 1 us of the EN edge at ss, -40 C
   with a 1 us, 10 us or 100 us edge, edge at 10 us or at 1 ms, and at ss, 85 C with a
   1 us edge after a ramped EN-low point; every node was NaN in the dump, so the node
   ngspice names (IREF) is only the first in its list, not a cause; (d) a larger
   maximum step (20..100 us) stopped at the edge at tt, -40 C, and itl4 = 100 did not
   help; (e) a 5 ms wake-up was enough at tt, -40 C and ff, 85 C (Newton gave the
   same point as after 30 ms) but not at tt, 27 C (OUT 148 mV below VBL, as at 16 ms
   in item 12). What runs through: the EN-low point from a 3 ms transient with a 1 ms
   supply ramp, then a 1 ns EN edge. It gave Newton's point at all six corner and
   temperature points (tt, ss, ff at -40 and 85 C, and tt, 27 C), so it is pass 1 of
   benches/wake.inc; passes 2 and 3 (no ramp, 1 us and 1 ns edges) run only when a
   wake-up stops early. The EN-low point is no longer solved twice (the wake-up's own
   first point is it; the enable and power benches read standby there). The cause of
   the NaN at the edge is not found; it needs a finer look at the devices that switch
   with ENI and ENB. After the gain change of item 20 pass 1 stopped again 0.5..0.6 us
   after the edge at tt and ss, -40 C (a run with any stopped pass is void in the
   sign-off, so passes 2 and 3 cannot rescue it there). Tried on those two runs: a
   trapezoidal method and maxord = 2 stopped at the same place; a 10 ns edge and
   breakpoints every 100 ns for 3 us after the edge ran through. A pulse source beside
   the channel (benches/wake.inc, vstep: edges every 50 ns for 10 us after EN rises,
   into 1 Mohm, not connected to the channel) now keeps the step short there; with it
   both runs gave Newton's point (tt 19.17..19.72 mV/fC, ss, -40 C 17.27..17.56). The
   crossings' pulse runs (before the pulse source) also stopped once 21 us after the
   edge (ff, 3.0 V, -40 C), so stops later in the wake-up are still possible.
20. **Gain over the window at fast, 0.5 fC (changed).** The channel bench gave 23.13
   mV/fC at 0.5 fC, 22.67 at 5 fC and 22.06 at 50 fC at ff, 3.6 V, 85 C (limit 23):
   small charges read 2..5% above large ones at every corner (ss, -40 C: 17.98, 17.87,
   17.67). Not numerical: reltol 1e-5 on the same run gave the same 23.13. The spread
   of the extremes over the corners (17.67 at ss, -40 C, 50 fC; 23.13 at ff, 85 C,
   0.5 fC) is 1.309 against the window's 1.353, so the gain was centred on it: Cf and Mf
   at 100.6% of the Cz and Mz units (Cz/Cf = 18.89, from 19.33), gain x 0.977. Channel
   bench after it: ff 21.56..22.61, tt 19.17..19.72, ss, -40 C 17.27..17.56 mV/fC; the
   margin is about 1.6% at both ends. Attempts on this row so far: N = 20 -> 19 (item
   11), Cf/Mf at 98.3% (item 14), this one. The small-signal excess (probably the
   one-sided ICONs' idle region) is not mended and is what limits the margin.


21. **Whole run on commit 81ff748 (measured; open items listed).** Every corner and
   temperature now has Newton's point for the channel, pulse, linearity and noise
   benches; gain, peaking time, nonlinearity and ENC are met on the schematic at all of
   them (README, Results). What it showed open: (a) the loops bench never excited its
   probes: `alter @v.{$probe}.vz$k[acmag]` is silently ignored by ngspice (a one-resistor
   deck gave 0 V), `alter @{$vdev}[acmag]` with the name set first works; and an ac
   after an ac started its operating point from the first one's vectors and failed
   (NaN); now the bench resets (bringing back the .nodeset guess) before each ac. Single
   runs then gave every amplifier loop 54..104 degrees and the BLH loop about 90. (b)
   Four of 32 tail samples held OUT 21..32 mV above VBL at a valid Newton point (V1 in
   range, the wake-up ending at the same place): the BLH holds OUT at VBL plus its own
   offset (about 7.5 mV at tt, nominal), which grows with leakage and heat (20..31 mV at
   10 nA, ff, 85 C, crossings). The benches' 20 mV check stays; the BLH's offset is
   open. (c) NaN stops still void some runs: the supply-ramped EN-low point at tt, -40 C,
   10 pA (leakage) and at slow (csa_loop), and wake-ups 21..28 us after the edge at two
   crossings. (d) With 20 ms of wake-up Newton failed at tt, 10 pA and fast, 10 nA in the
   enable bench; it now wakes for 30 ms (20 ms judged), after which tt, 10 pA has a
   point and misses the settling by 156.7 mV: the start-up at 10 pA is too slow there.
   The whole run took 85 minutes on 8 cores (90 wake-ups of 30 ms, two to three minutes
   each); the aim is 30. Part of it was wasted: where pass 1's point failed its check,
   passes 2 and 3 ran and the unramped EN-low point hung until the time-out (30 minutes
   for each of 4 tail samples). Passes 2 and 3 were then taken out of benches/wake.inc.

22. **The BLH's offset: OUT up to 32 mV above VBL (fixed).** Cause, from a scratch deck of
   the BLH alone (VH held by a source, OUT swept, the zero of the hold node's current
   read as the offset; the deck is not committed): (a) a systematic part that grew
   with VH, about 7 mV at tt at VH = 0.8 V and up to 27 mV at ff, 85 C, VH = 1.6 V. The
   integrator's current is I/1024 = 0.1 nA and its transconductance to VH only about 0.7
   nS, so every picoampere at VH is 1.5 mV at OUT. Most of it was the simulator's rshunt
   (1 pA per volt at every node; each cap_cmim unit has an inner node, nine nodes on VH
   with Ch in eight units), the rest leakage of the off up-boost outputs (about 14 pA at
   ff, 85 C) and the unequal Vds of the two 1/1024 stacks (the OUT side's drain at 0.25
   V, the VBL side's at VH), whose drain leakage differs at ff, 85 C. (b) A random part of
   10.7 mV rms (32 seeds, tt, 27 C): the subthreshold mirrors of the 1/1024 chain, the
   single-unit NMOS 1:1 mirror most. Fix: the chain's units at four times the area (w=4u
   l=8u), the 1:1 mirror as two 8-unit stacks, PMOS cascodes on both 1/1024 stacks and
   an NMOS cascode on the 1:1 output (both stacks now at the same Vds whatever VH is),
   the boost mirrors at w=0.5u l=16u (a sixteenth of the off current), Ch as two
   units of 5.05 pF. The same deck then gave (rshunt 1e12 as in the sign-off) -4.8..+8.4
   mV over VH 0.7..1.6 V at tt, ss and ff, -40..85 C, and 3.1..3.5 mV rms (32 seeds,
   tt, -40 and 85 C), worst sample 8.9 mV. In the channel (tail bench, tt, -40 C,
   seven samples) OUT sat 0.6..-3.8 mV from VBL at Newton's point, and the channel
   bench at tt gave -2.2 mV (was about 7.5) with the gain unchanged (19.17..19.77
   mV/fC). Tried and dropped: rshunt 1e14 (the offset went to 0.2 mV at tt, but the
   BLH deck found no DC point at ff, -40 C). The added poles (1/1024 nodes at about
   1 kHz and up) sit far above the BLH loop's crossover near 45 Hz. A slip in the edit
   left the bottom unit of each first-stage stack (xma108, xmb108) at w=2u l=4u; the
   W/L is the same, so the 1/32 ratio holds. Drawing them at w=4u l=8u like the rest
   (commit e19019b; channel bench at tt unchanged, 19.17..19.77 mV/fC, OUT -2.13 mV from
   VBL) made the EN-low point's supply-ramp transient stop with 'timestep too small' at
   slow, 85 C in the pulse and noise benches of the CI run on commit 1fa9158, which had
   run through in run 491dc7c, and moved tail sample 11 at 85 C to no value. The units
   went back to w=2u l=4u: the sign-off's figures are those of run 491dc7c. That a
   change of two units' area moves the stop is one more sign that the NaN stops
   (newton_nan) are numerical, not the circuit's.

23. **Start-up at tt, 10 pA: OUT parked 149 mV below VBL (fixed).** A wake-up dump
   (enable bench's deck, tt, 27 C, 10 pA, scratch) showed OUT resting at VBL - 149 mV
   from 50 us to 25 ms while VH crept down from its preset at about 14 mV/ms: with V1 at
   the rail, OUT cannot go further below VBL than about 150 mV (the one-sided ICONs'
   floor), and the down-boost started only at about the same 150 mV, so it never
   engaged and VH moved with gm1's saturated current alone (I/1024 into 10 pF). Fix: the
   down-boost's bleed doubled (two psl units, 41.6 nA), so it starts with OUT about 90 mV
   below VBL; its mirror first gave 3/4 of the excess (at most about 31 nA). The same
   dump with it: VH at its target by 0.5 ms (overshooting it by about 33 mV), OUT -56 mV
   at 5 ms, then the BLH's own loop (about 6 ms at that size) to -5.5 mV at 20 ms; the
   enable bench gave settling errors of 4.2 / 4.1 mV at tt and 9.4 / 7.2 mV at slow (10
   pA / 10 nA). With the mirror at 3/8 (eight diode units, at most 15.6 nA as before)
   the enable bench gave the same (tt 4.2 / 4.1, slow 9.2 mV at 10 pA): the BLH's own
   loop, not the boost, sets the time, so the smaller boost stays.

24. **Whole run too long: 30 ms wake-ups (changed).** Each bench's first guess came from
   30 ms of wake-up, two to four minutes a run, about 90 runs (71 minutes on 8 cores
   in CI, aim 30). With the BLH of items 22 and 23 the channel is near its point well
   before 10 ms, and Newton needs only a guess in its basin: channel (tt, slow, fast)
   and pulse (six corner and temperature points) from 10 ms wake-ups gave Newton's
   point everywhere, with the wake-up ending 14..58 mV from VBL, and the same gains as
   from 30 ms (tt 19.17..19.77 mV/fC; signoff sim of commit b5c4bdf's tree, w10 runs,
   2.2..3.2 minutes each with seven runs side by side). wake.inc's default is now 10
   ms; the enable bench keeps 30 ms (20 judged). Found on the way: the enable bench's
   settling error at slow, 10 pA (9.2 mV, limit 10) is mostly not the BLH: OUT - VBL was
   -7.9 mV at 19 ms in a wake-up dump and -3.9 mV at Newton's point, so VBL itself
   sits about 5 mV (or 13 mV the other way) from its Newton value, while it moved only
   0.02 mV between 10 and 30 ms. VBL is always on in the channel, but the bench starts from a 3 ms
   supply-ramp transient, so a node of VBL's filter with a time constant of seconds is
   not at its DC value when EN rises. A real chip's supply has been up for longer; the
   bench's start is the pessimistic side and stays as it is.

25. **Whole run on commit 491dc7c (measured; open items listed).** 39 minutes on 8 cores
   (71 before item 24). Every row but the tail rows and model_agreement met at every
   corner it names: leakage_gain 0.01..1.67%, csa_stability 73.0..75.0 degrees,
   loop_stability 53.97 degrees worst (A3, fast) with the BLH loop 86.7..88.0 degrees at
   43..47 Hz, startup settled everywhere (3.7..9.2 mV of 10); those four rows left
   signoff/pending (the sign-off failed the run for listing rows that no longer fail).
   The tail rows: 30 of 32 samples met (undershoot at most 0.902%, residue at most
   0.291%, OUT -5.0..+6.7 mV from VBL); sample 2 at tt, -40 C stopped with a NaN in its
   EN-low point's supply-ramp transient, and sample 9 at tt, -40 C had no Newton point:
   from its 10 ms wake-up (OUT -35 mV at the end) Newton failed and its fallback landed
   with VBL down. A trial retry that woke that sample for 30 ms (OUT -6.3 mV at the end)
   failed in the same way, so the retry was not kept; a settled guess is not enough there,
   and the cause (which node Newton loses) is open with newton_nan.

26. **Crossings on the new BLH (measured; one miss open).** docs/notes/crossings.md has the
   runs (commit b47de6a). Everything held but start-up at ff, 3.6 V, 85 C with wcs
   passives, 10 pA: 10.5 mV against 10 (the BLH loop is slowest there, 34..36 Hz). Not
   mended: the remedies at hand (a faster BLH loop, a preset nearer the 10 pA point)
   move the undershoot and the 10 nA case, and no run was left to judge them; listed.
   The EN-low point of mismatch sample 2 stopped at every -40 C point it ran, so that
   stop follows a mismatch draw, which narrows the search for newton_nan.

### Why CI refused the drawn core (six submissions, none landed)

The drawn shaper core and the bench changes made with it were submitted six times, and
each clean-clone CI run exited 2. What failed, as far as the runs' logs show, and what
now prevents it:

27. **The benches' charges fired inside the wake-up.** A charge source's delay counts from
   the start of every transient, so the wake-up took each bench's charges too, the first
   with EN still low (CI run of commit 322a8f7). The linearity bench at slow, 85 C then
   woke 23.2 mV below VBL and failed its start check. Every charge now waits tq, 1 s
   through the wake-up and 0 in the bench's own transient (benches/wake.inc).

28. **.noise under KLU.** ngspice 45 has no .noise on its KLU solver ('not (yet)
   supported'), so the noise bench printed nothing once the runs solved with KLU (CI run
   of commit f7faf19). The benches keep Sparse 1.3; KLU is not used.

29. **The EN-low power-up stopped in a few runs in a hundred.** The 3 ms supply-ramp
   transient that gave every bench its EN-low point stopped with 'timestep too small' in
   runs picked by chance (tail sample 11 at -40 C and the leakage bench at fast, -40 C in
   the CI run of commit 95170fa; csa_loop at slow and loops and enable at tt in the CI
   run of commit 5580287; tail samples 4 and 11 on KLU in the CI run of commit 4851d06).
   The bench sank IREF with an ideal 5 uA source, which has no compliance while the
   supplies ramp (DR26), and the ramp was the EN-low point at every corner. Now IREF is
   sunk by a cascode NMOS mirror and the EN-low point is a DC point wherever gmin stepping
   finds it, which leaves the ramp to slow, -40 C (item 33). With gmin stepping first, no
   EN-low point failed in the runs of item 33 or in the clean-clone CI run of b1f49a0.

30. **Newton's point failed on the extracted core.** In the whole run on commit fb95045
   Newton's point, taken from the end of the wake-up, failed or landed on a second solution
   with ICONf1 cut off in part of the noise, loop and enable runs. The transient rows now
   take their charge in the woken channel and need no Newton point (item 33). The
   small-signal benches still do; on the extracted core that stays open for the drawn
   core's landing.

31. **Gain at fast over the window on the extracted core.** The last of the six runs measured
   function at fast, 0.5 fC at 23.33 mV/fC against 23 (the schematic gives 22.6; the gain
   falls with charge, pending's gain_small_charge). Not met on the drawn core yet; the
   schematic rows are those of this tree.

### Lock, bench start and run time

32. **Main failed its own lock check (fixed).** The locked limits gained
   shaper_core.limits.toml, which the project did not hold, so every run of main failed
   its lock check whatever else it did. The copy is now in signoff/, with its
   configuration signoff/shaper_core.toml (layout = "" until the core is drawn) and the
   bench of item 34.

33. **The bench start (changed).** From `signoff sim` of single benches and of the tail
   bench at tt (16 samples at -40 and 85 C) on scratch copies of this tree:
   - IREF is sunk by a cascode NMOS mirror (benches/detector.sp), the reference
     generator's output stage, instead of an ideal 5 uA source.
   - The EN-low point is taken by gmin stepping, then by the supply ramp where that fails
     (slow, -40 C). Newton alone and source stepping are no longer tried. At slow, -40 C
     they failed after about a minute a run. At fast, -40 C the ramp alone stopped at its
     first time point, where gmin stepping finds the point.
   - The wake-up runs 20 ms, in two parts: 1 ms with 2 us steps at most, then 19 ms from
     that state (.ic values) with 10 us steps. After 10 ms the pulse bench at fast, -40 C
     was 21.5 mV below VBL, outside the 20 mV start check; after 20 ms it was 3.8 mV below.
   - The transient rows (channel, pulse, linearity, leakage, power, tail) take their
     charges in the woken channel, from .ic of the wake-up's last point, with no Newton
     point (DR18). Their start check is made on that last point.
   - The step hold (1 ns edges every 50 ns for 10 us after EN rises) stays. With corners
     50 ns apart instead, 6 of 32 tail runs stopped 0.58..0.64 us after the edge. A dump of
     one showed the inner nets of the BLH's PMOS stacks on IBBLH (mta, mtb, mpn) jumping
     by about 1 V at about 18 V/us as IBBLH fell. IBBLH now has 2.5 pF of decoupling to VDD
     (spice/blh.sp), as IREF has, so it falls over about 3 us (1 uA into about 2.9 pF)
     instead of 0.4. With that, the gentle hold still lost 1 of 32 runs (1.43 us after
     the edge, the same nets), no hold lost 2 of 17, and the 1 ns hold for 3 us instead
     of 10 lost 1 of 15 (40.5 us after the run's start). With the 1 ns hold for 10 us and
     the decoupling all 32 tail runs gave values (808 s for the 32 runs, four side by
     side), and so did the clean-clone CI run of commit b1f49a0.
   - Tried and not kept: EN edges of 1 and 10 us with no hold (they stopped 1.07 and 2.88 us
     after the edge began, at slow, -40 C), 1 fF on every net (the same stop), and a 15.6 nA always-on
     trickle on IBBLH with no hold (one stop 20 us after the edge).

34. **The core bench has no Newton point of its own (changed).** The core alone
   (benches/core.sp: the three amplifiers, a bench NMOS mirror for IBA1..IBA3 and IBICON,
   VBL through 380 Mohm and 7.5 pF, 11 nA into SUM1 for the BLH and the pole-zero mirror)
   found no DC point at -40 C at tt, slow or fast. Newton, gmin and source stepping all
   failed, and the transient fallback landed 300..390 mV from VBL. At 85 C dynamic gmin
   stepping found the point at every corner. The bench now takes that point at 90 C and
   carries it down in a DC sweep of the temperature in 5 C steps. The sweep's last step
   becomes the .nodeset of every net (benches/core_nodes.inc, generated by
   tools/wake_nodes.py from the deck), and Newton then converges at the run's own
   temperature. core_peaking_time on the schematic: tt 5.78 / 5.94, slow 6.98 / 7.17, fast
   4.69 / 4.83 us at -40 / 85 C, OUT -5.4..+0.2 mV from VBL. All six runs took 29 s on
   three cores. A first guess from a 2 ms transient gave the same figures at -40 C.

35. **The whole run in 21 minutes (measured).** `.ci/run` on a clean clone of commit b1f49a0
   took 1272 s: the spec of signoff/dulfe.toml 1178 s on 8 cores, its planted fault 69 s,
   signoff/shaper_core.toml 19 s. The spec's 78 runs used 8114 CPU seconds, 87% of them
   in their start (tools/cpu_share.py). A tail run averaged 82 CPU s, 74 of them start.
   A timed tail run at tt, -40 C split its start as follows:
   - the EN-low point by gmin stepping, 15..18 s;
   - the first 20 us of the wake-up (10 us with EN low, the edge and the 10 us step hold),
     about 40 s;
   - the rest of the first millisecond, about 20 s;
   - the 19 ms second part, 16 s;
   - the bench's own 65 us transient, 7 s.
   Against the 36 minutes of commit 5315ca7: no failing Newton and source stepping at the
   EN-low point (about a minute a run at slow, -40 C), the wake-up's second part at 10 us
   steps, and no Newton point for the transient rows. The step hold is now the largest
   single part, and the gentler holds tried lost runs (item 33). The loops and enable runs
   end last (three wake-ups, and two of 30 ms), because the runs start in the locked rows'
   order.

### Matched ratios under mismatch

36. **What carries the gain's and the undershoot's spread (measured).** Scratch decks of the
   core bench on commit f12d5d8, tt at 85 and -40 C, with 944.5 fC into SUM1 (the 50 fC
   equivalent): a gate offset of +-5 mV, a source in series with the gates, on one group of
   devices at a time. A group's share of the gain's sigma is its sensitivity times one
   unit's sigma(Vt) (the kit's 7 mV um for NMOS, 4.5 mV um for PMOS: 2.47 and 1.59 mV for
   a 2u/4u unit) over the square root of its units.

   | group (units) | gain, %/mV, 85 / -40 C | share of the gain's sigma, 85 C | undershoot, mV/mV, 85 C |
   |---|---|---|---|
   | ICONf1 output (1) / M2a (10) | 0.70 / 0.89 | 1.73 / 0.55% | 1.05 |
   | ICONin2 outputs (3) / M2a (10) | 1.22 / 1.52 | 1.75 / 0.96% | 0.09 |
   | ICONin3 outputs (3) / M2b (10) | 0.90 / 1.10 | 1.28 / 0.70% | 0.19 |
   | ICONf2 M2b, NMOS copies (10 each) | 0.51 / 0.62 | 0.40% each | 0.59 |
   | ICONf2 PMOS diodes (10) / output (1) | 0.32 / 0.42 | 0.16 / 0.51% | 0.40 |
   | ICONk M2b, NMOS copies (10 each) | 0.26 / 0.33 | 0.20% each | 0.23 |
   | ICONk PMOS diodes (10) / output (1) | 0.17 / 0.24 | 0.09 / 0.28% | 0.18 |
   | ICONf3 M2b, NMOS copies (10 each) | 0.41 / 0.50 | 0.32% each | 0.43 |
   | ICONf3 PMOS diodes (10) / output (1) | 0.25 / 0.33 | 0.13 / 0.40% | 0.27 |

   An offset on an array moves the gain as much as the opposite offset on its outputs. The
   sum is 3.25% sigma at 85 C from Vt alone, about 4.0% at -40 C, against the 3.4..5.5%
   of the tail bench. The NMOS ratios of ICONin2 (2.0%), ICONf1 (1.8%) and ICONin3 (1.5%)
   carry 89% of the variance, as the review of the plan found (design review DR30). The
   PMOS ratios of ICONf2 (0.53%), ICONf3 (0.42%) and ICONk (0.29%) carry less than its
   0.8%. One correction: a ten-unit array carries 1/(1 + 10/N) of its ratio's variance (N
   output units), 9% of ICONf1's and 23% of ICONin2's and ICONin3's, not half; the output
   units carry the rest. The undershoot's main carrier is ICONf1's output unit: 2.6 mV
   (0.26% of 1 V) of the core's 3.0 mV sigma at 85 C (tau1 against tau2 and tau3), then
   ICONf1's array (0.8 mV) and the outputs of ICONf2 and ICONf3 (0.4..0.6 mV each). The
   kit's beta term (0.5% um) adds under 0.2% a unit and was left out. tools/mirror_mc.py
   gives the ratios' own sigma over the signal's range (64 samples, tt, 27 C): 2.8% for
   ICONf1's 10:1 at 10..265 nA a unit, 2.0% for the 10:3 of ICONin2 and ICONin3 at
   25..280 nA (the review's 3.1 and 2.2%).

37. **Larger units alone: the FVF's lag (four attempts, not kept).** Each ICON copies its
   M2 current to the output units with a pole at gm2/C_D, C_D being the gates of the
   array and its outputs; the mirrored sides idled at 10..75 nA a unit. Scratch copies of
   commit f12d5d8:

   | attempt | bench | result |
   |---|---|---|
   | 1: every NMOS ratio unit 2u/16u (the plan's) | core, every corner, -40 / 85 C | OUT at 5 fC +14 / +19% at tt, +11 / +15% slow, +17 / +25% fast; peaking 7.49 us at slow, 85 C |
   | 2: ICONf1, ICONin2, ICONin3 at 2u/16u | pulse, every corner | 18.24..24.09 mV/fC (fast, 85 C over 23), peaking 5.15..7.82 us (slow, 85 C over 7.5) |
   | 3: ICONf1 alone at 2u/16u | pulse | 18.05..23.77 mV/fC |
   | 4: ICONf1 alone at 2u/8u | pulse; channel at fast; tail, 16 samples | 17.63..22.56 mV/fC; 23.12 at 0.5 fC, fast; gain sigma 3.97 / 3.22%, undershoot 0.03..1.23%, 4 of 32 over 1% |

   Cause: four times the gate area at the same idle slows these poles four to six times.
   Lag in a feedback ICON (ICONf1, ICONf2, ICONk, ICONf3) raises the gain, more at fast
   and 85 C, so the corners spread; in an input ICON (ICONin2, ICONin3) it delays the
   peak. Split on the core bench at tt and fast: ICONf2's, ICONk's and ICONf3's units at
   2u/16u +11% at tt, 85 C; ICONf1's +5.6%; ICONin2's and ICONin3's +1.5% and the peak
   0.73 us later. For a unit mirror sigma^2 x tau goes as 1/(I x Vov): area buys sigma at
   tau ~ 1/sigma^2, stronger inversion at tau ~ 1/sigma, and only the idle current buys
   both. The review's estimate of the cost (about 0.2 us on ICONf1's mirrored side)
   was low by that factor.

38. **Larger units with raised idles: the fifth attempt (not kept).** Scratch copies of
   commit 95fd3bd, whose netlists it holds; the whole `signoff run` of signoff/dulfe.toml
   on it ("run 95fd3bd"):
   - ICONin2 and ICONin3: M2 arrays and output units 2u/16u, their mirrored sides at 100 nA
     a unit (four times). Their 10:3 ratio spreads 0.48% sigma over 100..355 nA a unit,
     against 2.0% (tools/mirror_mc.py). Their lag delayed the peak 0.24..0.36 us (at 150 nA
     0.19..0.28 us) and moved the gain under 0.6% (core bench).
   - ICONf2, ICONk and ICONf3 kept 2u/4u units, so that their lag would not raise the
     gain, and their idles rose in step (200, 100, 300 nA a unit) so that SUM2 and SUM3
     still balance. All five ICONs at 2u/16u with four and six times the idles still
     raised the gain 3.8..7.2% and 2.7..3.8%.
   - ICONf1: 2u/12u at 30 nA a unit (0.94% sigma against 2.8%), the gain within 0.7..1.7%
     of the first cut's (2u/8u at 20 nA: 0.3..0.7%; 2u/16u at 20, 40, 60, 80 nA:
     2.1..4.7, 1.2..2.8, 0.7..1.9, 0.5..1.3%). The BLH's pedestal took a second unit (41.6
     nA); with 20 nA and one unit a tail sample ended its wake-up with V1 17 mV above VR1.
   - V1's rest spread grew with the idles on SUM2 and SUM3 (-5..11 mV over 16 samples with
     the first cut's idles, -9..17 mV at six times), past the start check's 15 mV; the
     check was moved to 30 mV, half of ICONf1's new range above VR1 (62 mV).
   - The larger idles moved the nominal undershoot up (tt: 0.17 / 0.27% of 1 V at -40 / 85
     C before, 0.35 / 0.53% after). ICONf1's R centred it: 3 and 6% longer gave 0.24 and
     0.03% at 85 C, 3 and 6% shorter 0.76 and 0.98%; kept 9.5% longer (l=413u), ICONin2's
     R 13% longer to give the gain back, and C 4 units of 17.2u (1.78 pF) for the
     peaking time (slow, 85 C had reached 7.59 us).
   - ENC: at six times the idles it reached 319 e- at slow, 85 C (first cut 245): the BLH's
     psl diode, copied twice into SUM1, 103 e-, and the ICON outputs after S1 (ICONf2's
     PMOS output 76 e-). A 10 pF filter on psl took it to 296 e-, four times the idles to
     280 e-.

   Run 95fd3bd met most rows: function 17.38..22.55 mV/fC, gain 17.57..22.47, peaking time
   4.74..7.18 us, nonlinearity 0.08..0.21%, ENC 205..280 e- in the 7 of 9 runs that
   gave a figure, power 0.733 mW; on the lock's
   draws the gain spread fell to 1.57% sigma at -40 C and 1.25% at 85 C (3.4..5.5% before)
   and the undershoot to 0.010..0.459% of 1 V, none over 0.75%. Two rows failed, and it
   was not kept (the run was stopped before its loops bench at slow had ended):
   - leakage_gain at fast, -40 C: the 50 fC gain at 10 nA 5.8% over that at 10 pA (22.71
     against 21.47 mV/fC; the first cut 1.67%, 21.57 against 21.21). The psl filter is not
     the cause (the same 5.8% without it). The S2/S3 part is: with ICONin2, ICONin3 and
     their partners back at the first cut's units and idles (ICONf1's change kept) the
     bench gave 1.08%; with ICONf1 back instead (the S2/S3 part kept) 8.4% (leakage bench,
     fast, -40 C, on scratch copies of 95fd3bd). Which of the S2/S3 ICONs, and why only at
     10 nA and 50 fC, is not found yet.
   - csa_stability at slow, loop_stability at fast and enc at fast, 85 C and at slow, -40 C
     gave no figure: Newton's point from the woken state landed with VBL down (OUT 675 mV
     below VBL in the loops bench at fast). A transient operating point from the same
     state, from .nodeset or from .ic, landed 2.2 V off.

39. **Where the matched ratios stand (open).** The design is back at the first cut's
   sizes (commit f12d5d8's netlists; the ratios' errors now stand beside their output
   units) and gain_spread, the project's row on the tail bench's 50 fC gain, records the
   spread in every run. On this tree (the README's "tail run") it is 4.36% sigma at -40 C
   and 3.52% at 85 C on the lock's draws, 2.58 and 2.13% with `--seed 2`; the undershoot
   0.008..1.320% (5 of 32 over 1%) and 0.007..1.157% (3 over 1%). Five attempts are
   recorded (items 37 and 38). The fifth shows that the spread can reach about 1.3..1.6%
   sigma with the idles raised, at the cost of ENC (280 of 300 e-) and of two open
   failures: the high-leakage gain at fast, -40 C, and the small-signal benches' Newton
   point (4 of their 15 runs). Next: find the leakage case's cause in the S2/S3 part of
   the fifth attempt, give the small-signal benches a start that does not depend on where
   Newton lands, and weigh ICONf1 at 2u/16u with its idle returned by a quieter source
   than the pedestal.

40. **The whole run took 35 minutes on the same netlists (measured).** `.ci/run` on a clean
   clone of commit 94cec4f (empty HOME, read-only shared/ beside it) was green and gave the
   figures of CI b1f49a0 to the digit, but took 34.7 minutes: the spec 1940 s, its planted
   fault 113 s. Its 78 runs used 13821 CPU seconds against 8114, 1.7 times as many for the
   same decks (tools/cpu_share.py; the start's share 87% in both): the same work took
   more CPU time that hour, with nothing else of this project running beside it. Every
   run stayed inside its bench's time-out (loops at slow, the longest, 565 s of 30 minutes).

### The reset at high leakage

41. **The peak came 0.2 us early at 50 fC and 10 nA (fixed).** The leakage bench, which now
   prints the peaking time of each charge at each leakage, gave 4.494 us at fast, -40 C for
   50 fC at 10 nA (limit 4.5), against 4.70 us for 5 fC there and for 50 fC at 10 pA
   (scratch run of the leakage bench on commit 4ec6e96). A copy of that deck at 10 nA with
   zero-volt ammeters on Cf, Mf, the Cz units and the Mz units showed the sequence, counted
   from the charge:
   - 0 to 0.1 us: CSAOUT steps 350 mV and the gates' coupling lifts VGF 287 mV, so Mf's
     Vsg barely moves.
   - 0.1 to 0.3 us: the VGF buffer, slewing at its 10 uA tail, brings VGF back while
     CSAOUT is still 140 mV up. Mf's Vsg rises by about that much and its current by 50
     times, to 485 nA at 0.3 us.
   - 0.3 to 0.5 us: to return that current through Cf, CSAOUT must fall at about 3 V/us.
     Its follower sinks only 8 uA, so the CSA loop lost IN, which rose 1.8 mV. The charge
     into IN through Cf and Mf reached 79 fC at 0.7 us and came back to 49 fC by 1.5 us.
   - CSAOUT's fall dragged VGF 293 mV below its level, so Mf kept conducting after the
     charge was gone. CSAOUT went 400 mV below its baseline and came back at the leakage
     current, about 8 us later.

   From 0.2 us on Mz's current followed Mf's within 1%, so SUM1 got N times that doublet,
   about 570 fC early and given back within 1.5 us. That moved the peak 0.2 us early and
   the gain by 1.7%. At 10 pA the same steps leave Mf's current a thousand times smaller. Attempts,
   each on the same deck (fast, -40 C, 50 fC at 10 nA; 4.70 us is the 10 pA figure):

   | change | peaking time | 50 fC gain |
   |---|---|---|
   | none (VGF buffer tail 10 uA) | 4.494 us | 21.57 mV/fC |
   | tail 20 uA | 4.198 us | 22.83 mV/fC |
   | tail 100 uA: VGF stiff, Mf's burst 2 uA, SUM1 up 0.5 V, Mz out of saturation | 4.753 us | 35.77 mV/fC |
   | CSAOUT's follower sink 16 uA | 4.653 us | 21.07 mV/fC |
   | tail 5 uA (kept) | 4.664 us | 21.28 mV/fC |
   | tail 3 uA | 4.666 us | 21.28 mV/fC |
   | tail 5 uA and a source helper on VGF | 4.674 us | 21.18 mV/fC |
   | tail 3 uA and a source helper on VGF | 4.689 us | 21.22 mV/fC |

   A stiffer VGF makes it worse: Vsg then rises with CSAOUT's whole step. What sets the
   burst is how fast VGF returns after the kick, which is the buffer's slew into the
   gates, so the tail is now 5 uA (4.664 us). By hand, its small-signal output
   conductance (about 95 uS at -40 C) still puts VGF's pole at three to four times the
   reset's own at 10 nA, which damps the ringing of item 13 (at 1 uA the reset rang); 3 uA
   gave no more. The drag that remains (CSAOUT still dips about 320 mV) was stopped by a
   source helper, an NMOS follower onto VGF whose gate held VGF's own level plus a Vgs on
   1.4 pF, fed by a 15.6 nA diode: it sourced strongly only while VGF was below its level.
   With a 3 uA tail it brought the case to 4.689 us and CSAOUT's dip to about 160 mV. It
   was not kept: in the whole run of that tree two of the 32 tail wake-ups (tt, -40 C,
   samples 3 and 4) stopped with 'timestep too small' 20 and 80 us into the wake-up's
   second part, and both ran through with the helper's drain tied to its source and nothing
   else changed (item 42).

   With the 5 uA tail alone the leakage bench at every corner (scratch run of the netlists
   of commit 5082d30) gave 4.663..7.213 us over both charges and leakages, and 0.01..0.74%
   gain change (1.67% before, fast, -40 C, 50 fC). Only the tail's size changed, so the
   mismatch draws are those of the earlier runs: in the whole run of commit 5082d30 the five
   tail samples over 1% gave their CI b1f49a0 undershoots within 0.01 of a percent (worst
   1.314% against 1.320%). That run met every row it met before and peaking_time_leakage
   (4.66..7.21 us). The CSA loop's crossover rose about 6% (tt 5.06 MHz, 74.1 degrees),
   probably as VGF now follows CSAOUT a little more there (not checked), and the standby
   current fell by the 5 uA.

42. **A BLH stack net at 0 V through the wake-up's first millisecond (open; the bench holds
   its step).** In a whole run with the 5 uA tail and without the hold, one tail run (tt, -40 C, sample 11)
   stopped with 'timestep too small' 60 us into the wake-up's second part, and the helper
   tree of item 41 lost samples 3 and 4 there too. A dump of the stopped run: mb3_8, the
   net between the BLH's VBL-side 1/1024 PMOS stack and its cascode into VH, sat at -0.03
   V through the whole first part (it is near 0 V with EN low, as the stack carries nothing)
   and rose 0.3 to 2.9 V within 50 us of the second part's start, which the 10 us steps
   did not follow. Sample 10 starts the second part with mb3_8 at 3.19 V. With the 10 uA
   tail the same sample also starts the second part at -0.03 V and happened to run
   through. Tried on that run: 2 us steps for the whole second part, and a source with
   edges every 2 us for its first 300 us (benches/wake.inc, second part hold); both ran
   through, with undershoots of 1.1629 and 1.1627% (the 10 uA tree's run 1.1665%), and the
   hold is kept as the cheaper of the two. Why the stack charges mb3_8 in the second part
   but not in the first is not found, nor whether the BLH's VBL-side current into VH is
   missing for that long on silicon; it is listed in signoff/pending (blh_stack_wake). With
   the hold the whole run of commit 5082d30 measured all 32 tail samples.

## Front end (csa, sf_buffer, reset_pz)

Load PMOS in triode at first (cascode too narrow); CSA loop uncompensated
(crossover at the follower's pole; fixed with 2.7 pF on OUTHI: 73..78 degrees);
charge into SUM1 1.3% short (NMOS cascode too short, fixed at L = 8 um); an
apparent 1.2% nonlinearity that was numerical (reltol 1e-4 on an integrated
charge); an rppd filter on the load gates that added noise and was removed.
Detail: docs/notes/front.md.

## Shaper (shaper_core, shaper_amp)

Amplifier inputs swapped (latched at SUM1 = 7 V, fixed); Newton fails on the
shaper alone (see Channel item 1); A1 rang with too small a Miller capacitor;
A3's loop bandwidth under 2.5 MHz (fixed with ccw = 24u); an output cascode in
triode (SUM2/SUM3 moved to VBL); channel-length modulation of the mirror
arrays (cascodes everywhere). A2 = A3 = 3 and k = 1.0 by whole unit counts,
with C = 1.90 pF to keep the gain. Detail: docs/notes/shaper.md.

## Baseline holder and bias (blh, bias)

The Y follower lost regulation at ff/85 C (fixed with a level shift); follower
noise (raised to 125 nA); the X sink too small after that (375 nA); a bench-only
timestep stop; a timestep stop at the comparator hand-over (partly fixed).
T_BLH follows rppd * cap_cmim, whose corner spread (1.46) all but fills the
3..4.4 ms window (1.467). Detail: docs/notes/blh_bias.md.
