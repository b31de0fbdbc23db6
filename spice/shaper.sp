* shaper: ICON shaper core and its three amplifiers, wiring only
.subckt shaper SUM1 OUT VBL IBA1 IBA2 IBA3 IBICON VDD VSS
* CORE AND AMPLIFIERS
xcore SUM1 SUM2 SUM3 V1 V2 OUT VBL VSR IBICON VDD VSS shaper_core
* A1: feedback factor 0.35, small Miller cap
xa1 SUM1 VSR V1  IBA1 VDD VSS shaper_amp ccw=14u
xa2 SUM2 VBL V2  IBA2 VDD VSS shaper_amp ccw=24u
xa3 SUM3 VBL OUT IBA3 VDD VSS shaper_amp ccw=24u
* WIRE LOADS (estimates, about 0.1 fF/um)
cw_sum1 SUM1 VSS 20f
cw_sum2 SUM2 VSS 15f
cw_sum3 SUM3 VSS 15f
cw_v1   V1   VSS 30f
cw_v2   V2   VSS 30f
cw_out  OUT  VSS 30f
.ends shaper
