# dulfe: block ports and the bias interface

Every leaf block is one `.subckt` in one file under spice/. The parents
(spice/shaper.sp, spice/dulfe.sp) hold only instances and estimated wire loads.

## Channel ports

| pin | kind | notes |
|---|---|---|
| IN | input | detector node (photodiode cathode, 5 pF). Leakage 10 pA..10 nA and the signal charge are both conventional current flowing out of IN. CSAOUT and OUT rise. |
| OUT | output | positive pulse of 20 mV/fC on VBL. OUT drives at most 2 pF (column bus and peak-detect input); the loops' margins are shown at 2 pF. |
| EN | input | high = enabled, VDD level; the only control pin |
| IREF | input | 5 uA sunk from the pin by the reference generator's output stage |
| VDD, VSS | supply | 3.0..3.6 V and 0 V, -40..85 C |

## Bias interface

- Bias currents IB* (all but IBCSA): each is a current that the bias block SINKS
  from the pin (an NMOS mirror output drain in bias.sp). The consuming block puts a
  diode-connected PMOS (source at VDD) on the pin and mirrors from it.
  All are zero while EN is low.
- IBCSA is a voltage: the filtered gate of the CSA's PMOS load, made in bias.sp
  from a 5 uA load-unit diode through a current-biased PMOS resistor (40..55 Hz);
  at VDD while EN is low.

| pin | nominal | consumer |
|---|---|---|
| IBCSA | gate voltage (5 uA unit) | csa load gates (x20, 100 uA) |
| IBSF | 1 uA | sf_buffer |
| IBA1, IBA2, IBA3 | 1 uA each | shaper_amp instances A1, A2, A3 |
| IBICON | 1 uA | shaper_core |
| IBBLH | 1 uA | blh (decoupled to VDD by 2.5 pF inside blh) |

## Voltages from bias.sp

| pin | level | notes |
|---|---|---|
| VBL | 0.90 V nominal | output baseline; reference of S2's and S3's ICONs and of the BLH; gate loads only; always on, filtered about 50 Hz |
| VGF | replica | gate of Mf/Mz. Made by a replica of one Mf unit (sg13_hv_pmos w=34u l=10u ng=4, bulk at its source) whose source is VCR and whose gate=drain is VGF, pulled down by an always-on 1 nA sink. Then CSAOUT = VCR when the leakage is 1 nA. Always on. |
| VCR | 1.10 V nominal | always-on reference of the CSAOUT level; can source at least 20 nA (it holds CSAOUT while EN is low, through the switch in sf_buffer) |
| ENI | VDD-level | EN buffered (high = enabled) |
| ENB | VDD-level | EN inverted (high = powered down) |

## Subcircuits

```
.subckt csa       IN OUTHI IBCSA VDD VSS
.subckt sf_buffer OUTHI CSAOUT IN IBSF ENI VCR VDD VSS
.subckt reset_pz  CSAOUT IN SUM1 VGF VDD
.subckt shaper    SUM1 OUT VBL IBA1 IBA2 IBA3 IBICON VDD VSS      (parent: shaper_core + 3 x shaper_amp)
.subckt blh       OUT VBL SUM1 IBBLH ENB VDD VSS
.subckt bias      IREF EN VDD VSS VGF VCR VBL IBCSA IBSF IBA1 IBA2 IBA3 IBICON IBBLH ENI ENB
.subckt dulfe     IN OUT EN IREF VDD VSS                          (parent)
```

The inner ports of shaper_core and shaper_amp are the shaper's own.

## Power-up

EN must be held low while VDD rises and until VDD is within its range; the start-up
figure is for EN rising from the EN-low state. With EN high during power-up the hold
node is never preset, and the output baseline fails to settle within 20 ms.

## Power-down state (EN low)

- bias: IREF steered into a dummy diode; every IB* at zero; VGF and VCR stay on
  from an always-on nA branch; ENI low, ENB high.
- sf_buffer: a long PMOS switch (gate ENI, on while ENI is low) ties CSAOUT to
  VCR, and a second one clamps IN to CSAOUT, so IN keeps a DC path at any
  leakage (Mf alone, with VGF from its 1 nA replica, carries only about 1 nA).
- blh: OUT held at VSS by an NMOS (gate ENB); the hold node preset to its typical value.
- csa, shaper: off because their bias currents are zero.
