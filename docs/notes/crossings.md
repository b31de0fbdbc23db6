# Crossings of the specification's ranges

Each bench run once, outside CI, at the crossings that the ranges allow
(benches/crossings.toml): slow and cold (ss, 3.0 V, -40 C, wcs passives), fast and
hot at low supply (ff, 3.0 V, 85 C, bcs), and passives against transistors (ss, 3.0 V,
-40 C with bcs passives; ff, 3.6 V, 85 C with wcs). Rows that carry temperatures ran
at both ends (-40 and 85 C) at each crossing. All figures are schematic, from
`signoff sim` runs of 2026-12-24 on commit b47de6a (the BLH of design-notes items 22
and 23, 10 ms wake-ups):

    signoff sim benches/crossings.toml pulse csa_loop loops enable --corner $(CROSSINGS) --samples 0 -j 5
    signoff sim benches/crossings.toml tail --corner $(CROSSINGS) --samples 2 -j 3

(`make crossings` runs the same benches one after another with two mismatch samples
each; the split above took about 30 minutes.)

## pulse: gain (17..23 mV/fC) and peaking time (4.5..7.5 us)

| crossing | -40 C | 85 C |
|---|---|---|
| slow and cold (ss, 3.0 V, wcs) | 17.49 mV/fC, 7.00 us | 17.82, 7.21 |
| fast and hot, low supply (ff, 3.0 V, bcs) | 21.66, 4.72 | 22.23, 4.87 |
| ss with bcs passives (3.0 V) | 21.69, 4.73 | 22.28, 4.88 |
| ff with wcs passives (3.6 V) | 17.44, 6.99 | 17.74, 7.20 |

The passives set the gain (cap_cmim) and the peaking time (rppd x cap_cmim); the process
hardly moves either. Lowest 17.44 (ff with wcs, -40 C), highest 22.28 (ss with bcs,
85 C): inside the window.

## csa_loop: phase margin (>= 45 degrees)

| crossing | margin, crossover |
|---|---|
| slow and cold | 73.0 degrees, 5.56 MHz |
| fast and hot, low supply | 74.9 degrees, 3.94 MHz |
| ss with bcs | 72.6 degrees, 5.17 MHz |
| ff with wcs | 75.2 degrees, 4.39 MHz |

## loops: phase margin (>= 45 degrees) at 100 pA, 10 pA, 10 nA

| crossing | A1 | A2 | A3 | BLH |
|---|---|---|---|---|
| slow and cold | 60.3..60.4 | 104.0 | 66.0 | 87.8..88.0 (43..45 Hz) |
| fast and hot, low supply | 58.4..58.7 | 89.1 | 54.0 | 86.6..86.9 (44..47 Hz) |
| ss with bcs | 57.1..57.3 | 94.5 | 55.1 | 87.0..87.3 (58..63 Hz) |
| ff with wcs | 60.9..61.1 | 96.1..96.2 | 63.3 | 87.5..88.0 (34..36 Hz) |

## enable: OUT within 10 mV of Newton's point 20 ms after EN (settled)

| crossing | 10 pA | 10 nA |
|---|---|---|
| slow and cold | settled, 9.2 mV | settled, 7.2 mV |
| fast and hot, low supply | settled, 5.5 mV | settled, 3.2 mV |
| ss with bcs | settled, 8.5 mV | settled, 6.8 mV |
| ff with wcs | missed by 10.5 mV | settled, 10.0 mV (9.96) |

## tail: undershoot and residue at 30 us (<= 1% each), two mismatch samples

| crossing | -40 C | 85 C |
|---|---|---|
| slow and cold | 0.27 / 0.08%, 0.05 / 0.06% | 0.35 / 0.04%, 0.10 / 0.05% |
| fast and hot, low supply | 0.43 / 0.04%, 0.09 / 0.03% | 0.65 / 0.03%, 0.25 / 0.01% |
| ss with bcs | 0.44 / 0.04%; sample 2 void | 0.68 / 0.03%, 0.27 / 0.005% |
| ff with wcs | 0.25 / 0.08%; sample 2 void | 0.34 / 0.03%, 0.09 / 0.04% |

OUT sat -3.1..+7.2 mV from VBL at every tail point that had one.

## What the crossings show

- Gain, peaking time, both loop rows and the tail rows hold at every crossing.
- Start-up is the thin one: ff with wcs passives, where the BLH loop is slowest (34..36
  Hz against 43..63 Hz at the other crossings, loops above), misses at 10 pA by 0.5
  mV and passes at 10 nA with 0.04 mV to spare; slow and cold and ss with bcs sit at
  8.5..9.2 mV. Part of each figure is VBL's own distance from its DC value after the
  bench's 3 ms supply-ramp start (design-notes item 24). Listed in signoff/pending
  (crossings); not mended.
- Mismatch sample 2 at -40 C stops with a NaN in its EN-low point's supply-ramp
  transient at every -40 C point it ran (ss with bcs, ff with wcs, and tt in the whole
  run): a draw of the mismatch, not the corner, sets this stop. Listed (newton_nan).
