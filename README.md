# dulfe

dulfe is a charge-readout channel IP for one column of an industrial X-ray
line-scan chip, on IHP SG13G2 (sg13_hv MOS, rppd, cap_cmim), 3.0 to 3.6 V,
-40 to 85 C. A cascode charge-sensitive amplifier, a source follower, a
long-channel PMOS continuous reset with mirrored pole-zero cancellation, an
ICON shaper (current mirrors demagnify the current through on-chip rppd
resistors, so microsecond time constants come from small R and C) and a
baseline holder turn 0.5 to 50 fC from a silicon photodiode (5 pF, 10 pA to
10 nA of leakage) into a positive pulse of 20 mV/fC on a 0.9 V baseline. OUT drives
at most 2 pF (column bus and peak-detect input); the loops' margins are shown at 2 pF.
A bias network fed by one 5 uA reference current sets every current; EN is the only
control pin.

This is the second cut: every block is hand-written transistor-level SPICE,
revised after the first cut (offsets and S1's range, one-sided ICONs after S1,
filtered bias and references, a faster CSA loop and VGF buffer, a mid-span BLH
preset with a two-way boost). The whole channel does its job at the typical, slow
and fast corners at both ends of the temperature range in the run named below. The
shaper core is not drawn yet. Its own configuration, `signoff/shaper_core.toml`,
holds the schematic core to the core's locked row until the layout exists. What is
open (the undershoot under mismatch, the drawn core, the model) is listed in
`signoff/pending`, which CI prints.

## Block diagram

```
            Cf 152 fF              Mf (PMOS 34.2/10)     
         +----||--------+-------------[>|]------------+   Mf, Mz: gate VGF, source CSAOUT
         |              |                             |
 IN o----+--[csa]--OUTHI--[sf_buffer]--CSAOUT---------+
  5 pF     cascode,      NMOS follower  |             |
  leakage  NMOS input    8 uA           +--||--+  Cz = 19 units = 18.9 x Cf
  out of IN 100 uA                      +-[>|]-+  Mz = 19 units = 18.9 x Mf
                                               |
                                             SUM1 (receives 18.9 x the detector current)
   +-------------------------------------------+---------------------------------+
   | S1: A1, C || ICONf1   S2: A2, C || ICONf2   S3: A3, C || ICONf3  (all one-sided) |
   |   V1 --ICONin2 (+, x3)--> SUM2      V2 --ICONin3 (-, x3)--> SUM3    V3 = OUT |
   |                            ^---------- ICONk (+, k = 1.0) ----------+        |
   | blh: OUT against VBL, hold capacitor, linear two-way V-to-I into SUM1 <------+
   +------------------------------------------------------------------------------+
 [bias] IREF -> mirrors -> IB* currents, filtered CSA load gate (IBCSA), VBL (filtered),
        VCR, VGF (5 uA buffer of a replica of one Mf unit)
        EN low: every IB* off, load gates at VDD, VBL, VGF and VCR stay on, CSAOUT and IN
        held at VCR, VH preset mid-span, OUT at VSS
```

Ports and the bias interface: `docs/ports.md`. Why each device has its size:
the comments beside it in `spice/*.sp`. Design failures, causes and fixes:
`docs/design-notes.md`; gain stage by stage: `docs/notes/gain.md`. The
design-review table (DR1..DR16, AR1..AR7) and what covers each:
`doc/design_review.rst`.

| file | block |
|---|---|
| spice/csa.sp | telescopic cascode CSA, NMOS input 1200/1 um (about 1.9 pF), 100 uA, 0.34 pF compensation |
| spice/sf_buffer.sp | NMOS source follower OUTHI -> CSAOUT, 8 uA; power-down switches (CSAOUT and IN to VCR) |
| spice/reset_pz.sp | Cf, Mf, 19 Cz and 19 Mz units as separate instances; Cf and Mf at 100.6% of a unit (ratio 18.89) |
| spice/shaper_core.sp | six one-sided ICON cells, three 1.9 pF integration capacitors, references, clamps |
| spice/shaper_amp.sp | two-stage Miller amplifier, used as A1, A2, A3 |
| spice/blh.sp | baseline holder |
| spice/bias.sp | bias network, load-gate and VBL filters, enable logic, power-down state |
| spice/shaper.sp, spice/dulfe.sp | parents: wiring and estimated wire loads only |

## Tools the project needs

- **`signoff`**, the project's sign-off command (installed on the machine; read
  `signoff help`). `signoff run signoff/dulfe.toml` runs every bench at the
  typical, slow and fast corners and under mismatch where a row asks, and
  holds each figure to the locked limits in `signoff/dulfe.limits.toml`. Its
  last line is the verdict: **only SIGNOFF PASS is signed off**; SIGNOFF OPEN
  means that everything that failed is listed in `signoff/pending`.
  `signoff run signoff/shaper_core.toml` judges the shaper core alone against
  `signoff/shaper_core.limits.toml` (its peaking time, on the schematic until the
  core is drawn).
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy
  and pytest (`make` installs them where missing), GNU make.

## Set-up commands

- `make sim CORNER=tt` (or `slow`, `fast`): the main job. Runs the channel
  bench through `signoff sim` and prints peak, peaking time, baseline and gain
  for 0.5, 5 and 50 fC (schematic, 5 pF / 100 pA detector).
- `make test`: installs numpy and pytest where missing, runs pytest on the
  measurement code and tools, then `signoff run` on every configuration in
  `signoff/` (signoff/dulfe.toml, then signoff/shaper_core.toml). `.ci/run`
  installs what it uses, prints `signoff/pending` and calls `make test`.

Other targets: `make enc CORNER=...` (ENC in electrons rms at -40, 27 and 85 C, an
estimate from .noise, with each block's share and the five largest devices);
`make wake-nodes` (regenerates benches/wake_nodes.inc and benches/core_nodes.inc,
the net names that carry each run's state from one analysis to the next, after a
netlist change; a test fails while either is stale); `make crossings` (each bench once at the crossings of the specification's
ranges, benches/crossings.toml, outside CI); `make cpu-share` (each bench's CPU seconds in
the last sign-off and the share of its runs' start); `make layout`, `make lvs` and
`make model` answer that those parts are not built yet and exit non-zero.

## Results

Every figure below is from the schematic (no block is drawn yet). "Run 5082d30" is `signoff
run signoff/dulfe.toml` on commit 5082d30 (VGF buffer tail 5 uA, the wake-up's second part
hold) on 2026-12-25, in the work tree: SIGNOFF OPEN, 33.8 minutes on 8 cores (the spec
1924 s, the planted fault 104 s, caught). signoff/shaper_core.toml was not run again, as
the core's netlist and bench did not change. "CI b1f49a0" is `.ci/run`
on a clean clone of commit b1f49a0 on 2026-12-25, with an empty HOME and a read-only copy
of shared/ beside it: green, 21.2 minutes on 8 cores for the whole job (pytest, then
`signoff run` of signoff/dulfe.toml, 1178 s for its spec and 69 s for the planted fault,
and of signoff/shaper_core.toml, 19 s), against the 30 aimed at. Its verdicts were SIGNOFF
OPEN for both configurations: lock passed, the planted fault was caught (function_tt),
and every row that failed is in `signoff/pending`.

The runs' start (EN-low point, wake-up and first guess) took 7023 of the 8114 CPU seconds
of the spec's 78 runs (87%; tail 90%, channel 80%, enable 99%), from the marks that every
bench prints (`make cpu-share`, tools/cpu_share.py, on that run's logs). On commit 5315ca7
the whole run took 36 minutes, and the start about 85 s of a 130..160 s channel run (the
design review's timing); design-notes items 33 and 35 say what moved.

| row (limit) | result | run | status |
|---|---|---|---|
| function_tt: gain at 0.5, 5, 50 fC, tt (17..23 mV/fC) | 19.80, 19.55, 19.18 mV/fC | run 5082d30 | met |
| function: same, every corner | slow (-40 C) 17.61, 17.49, 17.28; fast (85 C) 22.49, 22.19, 21.59 mV/fC | run 5082d30 | met |
| gain: 5 fC, -40 and 85 C (17..23 mV/fC) | tt 19.32 / 19.78; slow 17.49 / 17.85; fast 21.60 / 22.17 | run 5082d30 | met |
| peaking_time (4.5..7.5 us), 5 fC at 100 pA (pulse bench); beside it 50 fC at 10 nA (leakage bench) | 5 fC: tt 5.80 / 5.98, slow 7.01 / 7.22, fast 4.72 / 4.87; 50 fC at 10 nA: tt 5.75 / 5.91, slow 6.96 / 7.15, fast 4.66 / 4.79 | run 5082d30 | met |
| peaking_time_leakage, the project's row: 5 and 50 fC at 10 pA and 10 nA (4.5..7.5 us) | 4.66..7.21 us; worst fast, -40 C, 50 fC at 10 nA (4.494 us with the 10 uA VGF buffer) | run 5082d30 | met |
| core_peaking_time, shaper core alone (4.5..7.5 us; judged extracted) | tt 5.78 / 5.94; slow 6.98 / 7.17; fast 4.69 / 4.83 | CI b1f49a0 | met on the schematic; the core is not drawn |
| nonlinearity, seven charges (<= 1% of 1 V; judged extracted) | 0.087..0.176% (worst fast, 85 C); stretch 0.3% met | run 5082d30 | met on the schematic; the extracted core is not drawn |
| enc, 5 pF, 100 pA (<= 300 e-, estimate from .noise; judged extracted) | -40 / 27 / 85 C: tt 198 / 214 / 227, slow 218 / 233 / 245, fast 181 / 197 / 212 e-; stretch 200 e- missed | run 5082d30 | met on the schematic; the extracted core is not drawn |
| undershoot after 50 fC, 16 samples (<= 1%) | tt, -40 and 85 C: all 32 samples measured, 0.009..1.314%, 5 over 1% (samples 4 and 11 at both temperatures, sample 2 at 85 C) | run 5082d30 | open |
| undershoot, second draw (seed 2) | 0.007..1.153%, 3 over 1% | tail run | open |
| gain_spread, the project's stretch row: sigma/mean of the 50 fC gain, 16 samples (<= 1.5%) | lock's draws 4.36% at -40 C, 3.52% at 85 C (run 5082d30); seed 2 2.58 / 2.13% (tail run) | run 5082d30, tail run | open (stretch) |
| baseline_30us, 16 samples (<= 1%) | all 32 samples, 0.062..0.296% | run 5082d30 | met |
| leakage_gain, 10 pA to 10 nA (<= 3%) | 5 / 50 fC at -40 / 85 C: tt 0.58 / 0.01, 0.65 / 0.22; slow 0.45 / 0.21, 0.55 / 0.27; fast 0.67 / 0.31, 0.74 / 0.30% | run 5082d30 | met |
| power, tt (<= 1.0 mW) | 0.680 mW; standby 18.6 uA at the EN-low point | run 5082d30 | met |
| csa_stability (>= 45 degrees) | tt 74.1 at 5.06 MHz, slow 72.7 at 5.93 MHz, fast 74.6 at 4.27 MHz | run 5082d30 | met |
| loop_stability (>= 45 degrees), 10 pA, 100 pA, 10 nA | A1 58.2..60.3, A2 89.2..104.0, A3 54.0..66.0, BLH 86.7..88.0 degrees at tt, slow, fast | run 5082d30 | met |
| startup, 20 ms from EN low (settled within 10 mV). EN must be held low while VDD rises and until VDD is within its range; the start-up figure is for EN rising from the EN-low state. With EN high during power-up the hold node is never preset, and the output baseline fails to settle within 20 ms. | 10 pA / 10 nA: tt 4.2 / 4.1 mV, slow 0.2 / 0.5 mV, fast 3.8 / 3.7 mV | run 5082d30 | met |
| model_agreement (<= 3%) | the model is not built | - | open |

A clean-clone `.ci/run` of commit 94cec4f (the same netlists, the tail bench printing the
50 fC gain too) was green with the same figures to the digit, in 34.7 minutes: its runs
took 1.7 times the CPU seconds of CI b1f49a0 for the same decks (design notes item 40).

"Tail run" is the tail bench alone with `--seed 2` (`signoff sim signoff/dulfe.toml tail
--seed 2`) on this tree on 2026-12-25, all 32 samples measured. The shaper's matched
ratios are still the first cut's: five sizings were tried and none kept
(docs/design-notes.md, items 36 to 39; the best reached 1.57 / 1.25% gain spread and 0.46%
undershoot but failed leakage_gain and lost Newton's point in four small-signal runs).

The ENC figures now include the noise of the bench's reference mirror at IREF (about 50 e-
in quadrature at slow, -40 C), which the ideal source before it left out. The undershoot's
samples are those of CI b1f49a0, as only device sizes changed since; runs before b1f49a0
drew others, because the bench's mirror and the IBBLH decoupling added devices (DR27).

The crossings of the ranges (ss and ff at 3.0 V, passives against transistors) are in
`docs/notes/crossings.md` (commit b47de6a, before this bench start): every row held there
but start-up at ff, 3.6 V, 85 C with wcs passives, 10 pA (10.5 mV against 10), listed in
pending. Design-time figures from scratch decks: BLH T_BLH 3.17..3.68 ms; stage-by-stage
gain in docs/notes/gain.md.

## How the benches work

Plain ngspice decks in `benches/`, one per locked bench. Each instantiates the
channel (`spice/dulfe.sp`) with the bench's detector model
(`benches/detector.sp`: ideal 5 pF, the leakage and the charge as currents out
of IN, each charge 20 ns flat with 5 ns edges), EN through 1 kohm with 1 ns
edges, IREF sunk by a cascode NMOS mirror from a 5 uA bench reference (the
reference generator's output stage) and OUT loaded with 2 pF. Every pulse bench
fails unless CSAOUT and OUT both rise.

Every run wakes the channel itself through `benches/wake.inc`, at its own corner,
temperature, leakage and mismatch sample, because Newton from ngspice's own start
fails on the EN-high channel at every corner tried:

1. The EN-low point is a DC point found by gmin stepping, or, where that fails (slow,
   -40 C), ngspice's transient point: a 3 ms power-up with a 1 ms supply ramp.
2. EN rises with a 1 ns edge at 10 us. The first millisecond runs with 2 us steps at
   most, and a bench source with 1 ns edges every 50 ns holds the step short for 10 us
   after the edge, where the bias lines and the BLH's stacks turn on.
3. The wake-up goes on from that state for the rest of its 20 ms with 10 us steps. A second
   bench source with edges every 2 us holds the step short for its first 300 us, where an
   inner net of the BLH's stack can still be coming up (design notes item 42).
4. The transient benches (channel, pulse, linearity, leakage, power, tail) take their
   charges in the woken channel, as a transient from the wake-up's last state. The
   benches that need a small-signal point (noise, csa_loop, loops, and the enable
   bench's reference) take Newton's point with that state as its first guess.

The state goes from one analysis to the next through one parameter per net,
`benches/wake_nodes.inc` (generated by `tools/wake_nodes.py`; only the names are
committed), set by alterparam and read back after a reset as .nodeset values or as
.ic values. The charges wait 1 s through the wake-up (parameter tq), so none lands
in it. The start is accepted only with VBL up, OUT within 20 mV of VBL and V1 inside
ICONf1's range, at the wake-up's end (wake_out_mv, wake_v1_mv) or at Newton's point
(op_out_mv, op_v1_mv); otherwise the bench prints its figures as failed. The enable
bench wakes the channel for 30 ms and judges OUT over 19..20 ms after the edge against
Newton's point at the end; it and the power bench read the standby current at the
EN-low point. The loop benches copy the channel's wiring with probes in it;
`tests/test_bench_wiring.py` fails when a copy differs from spice/dulfe.sp or
spice/shaper.sp.

The core bench (`benches/core.sp`, signoff/shaper_core.toml) drives shaper_core alone,
instantiated in the deck with its three amplifiers wired as in spice/shaper.sp (a test
checks that too), its bias lines sunk by a bench NMOS mirror and VBL from a 0.9 V source
through 380 Mohm and 7.5 pF. The charge of 5 fC at IN (94.45 fC at SUM1) arrives as a
current pulse beside Cz (2.87 pF to ground), the impedance that drives SUM1 in the
channel, and 11 nA into SUM1 stand in for the BLH and the pole-zero mirror. gmin stepping
finds the core's point at 85 C but nothing does at -40 C, so the bench finds it at 90 C, carries it down
in a DC sweep of the temperature and takes Newton's point at the run's temperature from
the sweep's last step (`benches/core_nodes.inc`). It checks that V1 fell and V2 and OUT
rose, and prints tpeak_us.

The measurement code is product code with tests in `tests/`:
`tools/enc.py` (ENC from the .noise spectrum, the detector's shot noise added
through the same transimpedance, each block's share and the five largest
devices), `tools/inl.py` (best
straight line through the seven peaks, largest deviation in % of 1 V),
`tools/rawfile.py` (ngspice ASCII raw files), `tools/show.py` (the tables of
`make sim` and `make enc`), `tools/wake_nodes.py` (the benches' net names, for the
channel and for the core bench's deck) and `tools/cpu_share.py` (the runs' CPU seconds
and the start's share, from the marks that every bench prints), and `tools/mirror_mc.py`
(the ratio error of a unit mirror under mismatch over the signal's current range, the
figure beside each matched unit in spice/shaper_core.sp; `--table` gives them all).
