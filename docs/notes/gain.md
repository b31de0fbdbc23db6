# Gain over the corners, stage by stage

Scratch decks of the whole channel (schematic; 5 fC at 100 pA; DC points by continuation
from tt, 27 C, each point with OUT within 6..22 mV of VBL and no transient fallback), on
the front end with the CSA compensation at 0.34 pF and Cf/Mf at 98.3% of the units
(N = 19.33), before the shaper's one-sided ICONs and the faster VGF buffer were merged.
These are design-time figures, not the sign-off's.

| corner | CSAOUT step mV | Q(SUM1)/(N Q) at 20 us | V1 pk mV | V2 pk mV | OUT pk mV | gain mV/fC | tp us | gain x C/C_tt / gain_tt |
|---|---|---|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 32.51 | 0.9960 | 59.2 | 50.9 | 98.3 | 19.66 | 5.89 | 1.000 |
| slow, 3.0 V, -40 C | 30.00 | 0.9968 | 54.2 | 45.7 | 88.4 | 17.67 | 7.01 | 0.989 |
| slow, 3.0 V, 85 C | 29.70 | 0.9963 | 53.5 | 46.4 | 89.7 | 17.94 | 7.19 | 1.004 |
| fast, 3.6 V, 85 C | 35.61 | 0.9947 | 65.8 | 57.5 | 111.0 | 22.20 | 4.87 | 1.016 |
| fast, 3.6 V, -40 C | 35.92 | 0.9980 | 66.7 | 56.3 | 108.7 | 21.75 | 4.73 | 0.996 |

C/C_tt is taken as 0.9 at fast and 1.1 at slow (cap_cmim's corner factor). The charge
into SUM1 stays within -0.13..+0.20% of tt: the CSA's loop gain at DC is at least 134.6 dB,
Mf and Cf deliver 0.994..0.998 of Q, and the power-down clamp takes 0.14..0.18% through
its junction. The shaper's term moves +1.8% at fast, 85 C (over AR5's +-1.5%), -1.2% at
slow, -40 C; the move is in V2/V1. V1's peak follows A1's speed while the charge arrives
and is a poor gain measure. Against the cap_cmim edge term, which the kit's corner does not
scale, C moves x0.906/x1.094 and the fast term is +2.4%.

Single-bench `signoff sim` runs on the merged channel (pulse bench, 5 fC, 100 pA):
20.17 mV/fC and 5.98 us at tt, 85 C; 22.67 mV/fC and 4.87 us at fast, 85 C; 22.08 mV/fC at
fast, -40 C; slow, -40 C gave no DC point.
