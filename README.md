# dulfe

dulfe is a charge-readout channel IP for one column of an industrial X-ray
line-scan chip, on IHP SG13G2 (sg13_hv MOS, rppd, cap_cmim), 3.0 to 3.6 V,
-40 to 85 C. A cascode charge-sensitive amplifier, a source follower, a
long-channel PMOS continuous reset with mirrored pole-zero cancellation, an
ICON shaper (current mirrors demagnify the current through on-chip rppd
resistors, so microsecond time constants come from small R and C) and a
baseline holder turn 0.5 to 50 fC from a silicon photodiode (5 pF, 10 pA to
10 nA of leakage) into a positive pulse of 20 mV/fC on a 0.9 V baseline. A bias
network fed by one 5 uA reference current sets every current; EN is the only
control pin.

This is the second cut: every block is hand-written transistor-level SPICE,
revised after the first cut (offsets and S1's range, one-sided ICONs after S1,
filtered bias and references, a faster CSA loop and VGF buffer, a mid-span BLH
preset with a two-way boost). The whole channel does its job at the typical and
fast corners in the runs named below; at the slow corner's cold end no bench has a
DC point yet, and several rows are not met or not measured there. What is open is
listed in `signoff/pending`, which CI prints.

## Block diagram

```
            Cf 150 fF              Mf (PMOS 34/10, 1 unit)
         +----||--------+-------------[>|]------------+   Mf, Mz: gate VGF, source CSAOUT
         |              |                             |
 IN o----+--[csa]--OUTHI--[sf_buffer]--CSAOUT---------+
  5 pF     cascode,      NMOS follower  |             |
  leakage  NMOS input    8 uA           +--||--+  Cz = 20 x Cf
  out of IN 100 uA                      +-[>|]-+  Mz = 20 x Mf (separate units)
                                               |
                                             SUM1 (receives 20 x the detector current)
   +-------------------------------------------+---------------------------------+
   | S1: A1, C || ICONf1   S2: A2, C || ICONf2   S3: A3, C || ICONf3  (all one-sided) |
   |   V1 --ICONin2 (+, x3)--> SUM2      V2 --ICONin3 (-, x3)--> SUM3    V3 = OUT |
   |                            ^---------- ICONk (+, k = 1.0) ----------+        |
   | blh: OUT against VBL, hold capacitor, linear two-way V-to-I into SUM1 <------+
   +------------------------------------------------------------------------------+
 [bias] IREF -> mirrors -> IB* currents, filtered CSA load gate (IBCSA), VBL (filtered),
        VCR, VGF (10 uA buffer of a replica of one Mf unit)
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
| spice/reset_pz.sp | Cf, Mf, 19 Cz and 19 Mz units as separate instances; Cf and Mf at 98.3% of a unit (ratio 19.33) |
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
- ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy
  and pytest (`make` installs them where missing), GNU make.

## Set-up commands

- `make sim CORNER=tt` (or `slow`, `fast`): the main job. Runs the channel
  bench through `signoff sim` and prints peak, peaking time, baseline and gain
  for 0.5, 5 and 50 fC (schematic, 5 pF / 100 pA detector).
- `make test`: installs numpy and pytest where missing, runs pytest on the
  measurement code and tools, then `signoff run` on every configuration in
  `signoff/`. `.ci/run` installs what it uses, prints `signoff/pending` and calls
  `make test`.

Other targets: `make enc CORNER=...` (ENC in electrons rms at -40, 27 and 85 C, an
estimate from .noise, with each block's share and the five largest devices);
`make wake-nodes` (regenerates benches/wake_nodes.inc, the channel's net names
for the benches' first guess, after a netlist change; a test fails while it is
stale); `make crossings` (each bench once at the crossings of the specification's
ranges, benches/crossings.toml, outside CI); `make layout`, `make lvs` and
`make model` answer that those parts are not built yet and exit non-zero.

## Results

Every figure below is from the schematic (no block is drawn yet). "CI run" is the
whole `signoff run signoff/dulfe.toml` inside `.ci/run` on a clean clone of commit
1d95cd1 on 2026-12-23 (about 95 minutes on 8 cores; the run aims at 30 and misses
that). That run ended SIGNOFF FAIL: the planted sign fault voided its run instead of
failing function_tt (fixed after it: one run on a patched copy now misses function_tt
with 0 mV/fC); its noise and loop benches printed no figure (fixed after it; the tt
figures below are single `signoff sim` runs of the fixed benches). The whole run has not
been repeated on the final commit. "No DC point" means that the bench's
operating point failed its check there (How the benches work); such runs print their
figures as failed. The same list, with reasons, is `signoff/pending`.

| row (limit) | result | run | status |
|---|---|---|---|
| function_tt: gain at 0.5, 5, 50 fC, tt (17..23 mV/fC) | 20.17, 19.96, 19.61 mV/fC; peaking 5.85..5.90 us; baseline 0.909 V | CI run | met |
| function: same, every corner | fast 23.13, 22.67, 22.06 mV/fC; slow (-40 C): no DC point | CI run | open |
| gain: 5 fC, -40 and 85 C (17..23 mV/fC) | tt 85 C 20.17; fast -40 C 22.08, 85 C 22.67; slow 85 C 18.20 (CI run); tt -40 C 19.75 (single run with the 1 us wake-up edge); slow -40 C: no DC point | CI run | open |
| peaking_time (4.5..7.5 us) | tt 85 C 5.98; fast -40 C 4.72, 85 C 4.87; slow 85 C 7.20 (CI run); tt -40 C 5.80 (single run); slow -40 C: no DC point | CI run | open |
| nonlinearity, seven charges (<= 1% of 1 V; judged extracted) | tt 85 C 0.150%, slow 85 C 0.119%, fast 85 C 0.184%; at -40 C: no DC point | CI run | open |
| enc, 5 pF, 100 pA (<= 300 e-, estimate from .noise) | 207 e- at tt, 27 C: shaper 130, BLH 99, csa 84, reset_pz 65, detector shot 62, bias 37 e-; largest devices: CSA input 72, Mf 63, BLH pedestal pair 45 and 45, ICONf1 output 38 e- | single run, tt 27 C | open (other corners not yet from the bench) |
| undershoot after 50 fC, 16 samples (<= 1%) | tt only (the samples run at the typical corner), -40 and 85 C: 12 of 32 samples gave figures, worst 0.91% (85 C); 20 samples had no DC point or latched | CI run | open |
| baseline_30us, 16 samples (<= 1%) | the same 12 samples: at most 0.20%; 20 samples: no DC point | CI run | open |
| leakage_gain, 10 pA to 10 nA (<= 3%) | 5 / 50 fC: tt -40 C 0.50 / 0.10%, tt 85 C 0.63 / 0.10%, fast -40 C 0.59 / 1.90%; fast 85 C timed out (10 min for two wake-ups, now 20); slow: no DC point | CI run | open |
| power, tt (<= 1.0 mW) | 0.697 mW (supply 208 uA plus the reference input) | CI run | met |
| csa_stability (>= 45 degrees) | 74.3 degrees at 4.67 MHz, tt (single run after the CI run, whose loop benches lost their probe nets to the first guess's .save lines; fixed) | CI run | open |
| loop_stability (>= 45 degrees) | not measured: the loops bench's probe names did not expand in the CI run (fixed after it, not yet run); BLH loop 89.9..90.2 degrees in block runs | CI run | open |
| startup, 20 ms from EN low (settled) | settled at fast 10 pA (3.5 mV), slow 10 pA (0.60 mV), tt 10 nA (5.8 mV); not settled at fast 10 nA, slow 10 nA, tt 10 pA | CI run | open |
| model_agreement (<= 3%) | the model is not built | - | open |

Design-time figures from scratch decks of the whole channel (DC points by continuation,
not sign-off): ENC 180..239 e- over tt, slow and fast at -40, 27 and 85 C; leakage_gain
0.38..1.49% at 5 fC; CSA loop margin 70.8..74.0 degrees at 4.3..6.0 MHz; BLH T_BLH
3.17..3.68 ms, margin about 90 degrees; stage-by-stage gain in docs/notes/gain.md.

## How the benches work

Plain ngspice decks in `benches/`, one per locked bench. Each instantiates the
channel (`spice/dulfe.sp`) with the bench's detector model
(`benches/detector.sp`: ideal 5 pF, the leakage and the charge as currents out
of IN, each charge 20 ns flat with 5 ns edges), EN through 1 kohm with 1 ns
edges, IREF sunk by an ideal 5 uA source and OUT loaded with 2 pF. Every pulse
bench fails unless CSAOUT and OUT both rise. Every bench takes its operating
point through `benches/wake.inc`: Newton's point from ngspice's own start, or,
where that point fails its check, from a first guess that the run makes from its
own EN-low wake-up (30 ms, same corner, temperature, leakage and mismatch sample):
every net's last voltage becomes a .nodeset parameter (alterparam, reset) and
Newton's point is taken from it. Only the net names are committed
(`benches/wake_nodes.inc`, generated by `tools/wake_nodes.py`); ngspice's
transient fallback for a failed point is cut, so a failed point lands far from VBL.
The point is accepted only with VBL up, OUT within 20 mV of VBL and V1 inside
ICONf1's range (printed as op_out_mv and op_v1_mv in every run); otherwise the
bench prints its figures as failed. The enable bench wakes the channel from its
EN-low point and judges OUT against Newton's EN-high point. The loop benches copy
the channel's wiring with probes in it; `tests/test_bench_wiring.py` fails when a
copy differs from spice/dulfe.sp or spice/shaper.sp.

The measurement code is product code with tests in `tests/`:
`tools/enc.py` (ENC from the .noise spectrum, the detector's shot noise added
through the same transimpedance, each block's share and the five largest
devices), `tools/inl.py` (best
straight line through the seven peaks, largest deviation in % of 1 V),
`tools/rawfile.py` (ngspice ASCII raw files), `tools/show.py` (the tables of
`make sim` and `make enc`) and `tools/wake_nodes.py` (the benches' net names).
