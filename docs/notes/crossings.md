# Crossings of the specification's ranges

Each bench run once, outside CI, at the crossings that the ranges allow
(benches/crossings.toml, `make crossings`): slow and cold (ss, 3.0 V, -40 C, wcs
passives), fast and hot at low supply (ff, 3.0 V, 85 C, bcs), and passives against
transistors (ss, 3.0 V, -40 C with bcs passives; ff, 3.6 V, 85 C with wcs). Rows
that carry temperatures ran at both ends (-40 and 85 C) at each crossing. All
figures are schematic, from `signoff sim` runs of 2026-12-23.

## What ran

| bench | commit | what differs from the final circuit |
|---|---|---|
| pulse (5 fC) | 84ac55b | Cf and Mf at 98.3% of the unit (gain x 1.023 against 81ff748), wake-up without the step hold |
| csa_loop | 84ac55b, Cf possibly already at 100.6% (the edit landed while it ran) | wake-up without the step hold; Cf moves the CSA feedback factor by about 2% |
| enable (10 pA, 10 nA) | 81ff748 with the 30 ms wake-up of the enable bench | none |
| loops | 81ff748 with the loops bench's fix | started, not finished before the CI run (no figures) |
| tail | - | not run (time) |

The `--samples 2` of the make target also ran two mismatch samples of pulse and
csa_loop at each crossing; they are summarised in the last column.

## pulse: gain (17..23 mV/fC) and peaking time (4.5..7.5 us)

| crossing | -40 C | 85 C | mismatch samples |
|---|---|---|---|
| slow and cold (ss, 3.0 V, wcs) | 17.87 mV/fC, 7.00 us | 18.20, 7.20 | both ran |
| fast and hot, low supply (ff, 3.0 V, bcs) | void: the wake-up stopped 21 us after the EN edge | 22.69, 4.87 | one of two void at the EN edge |
| ss with bcs passives (3.0 V) | 22.15, 4.72 | 22.74, 4.87 | both ran |
| ff with wcs passives (3.6 V) | 17.82, 6.99 | 18.13, 7.20 | both ran |

With the final Cf and Mf (gain x 0.977) the highest, ss with bcs at 85 C, comes to
about 22.2 mV/fC and the lowest, ff with wcs at -40 C, to about 17.4. Every measured
point is inside both windows; the passives set the gain (cap_cmim) and the process the
peaking time hardly at all (4.7..7.2 us follows rppd x cap_cmim).

## csa_loop: phase margin (>= 45 degrees)

| crossing | margin, crossover |
|---|---|
| slow and cold | void: the EN-low point (transient) stopped |
| fast and hot, low supply | 74.9 degrees, 3.94 MHz |
| ss with bcs | 72.6 degrees, 5.17 MHz |
| ff with wcs | 75.2 degrees, 4.39 MHz |

Mismatch samples: slow and cold and ff with wcs gave 72.9..75.2 degrees; one sample
each at fast and hot and at ss with bcs was void at the EN edge.

## enable: OUT within 10 mV of Newton's point 20 ms after EN (settled)

| crossing | 10 pA | 10 nA |
|---|---|---|
| slow and cold | settled, 1.4 mV | settled, 6.7 mV |
| fast and hot, low supply | settled, 0.65 mV | no accepted point: OUT 20.2 mV above VBL at Newton's point |
| ss with bcs | void: the wake-up stopped 27.6 us after the EN edge | settled, 3.8 mV |
| ff with wcs | missed by 10.7 mV | no accepted point: OUT 31.0 mV above VBL |

## What the crossings show

- Nothing new fails by gain or peaking time at a crossing; ss with bcs passives is
  the high end of the gain and ff with wcs the low end, both inside the window.
- The baseline holder's offset grows with leakage and heat: at 10 nA, ff, 85 C OUT
  sits 20..31 mV above VBL at Newton's point, over the benches' 20 mV check. The
  BLH then sinks about 19 x 10 nA from SUM1 near the end of its range. Listed in
  signoff/pending (baseline_offset); the startup row there names the same cases.
- Wake-ups that stop with a NaN in a Newton step appear at crossings too, also
  later than the 10 us that the step hold covers (21 and 27.6 us after the edge).
  Listed (newton_nan).
- Not run: tail at the crossings; loops not finished. Listed (crossings).
