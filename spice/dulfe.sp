* dulfe: one charge-readout channel, wiring and estimated wire loads
.include shaper.sp

.subckt dulfe IN OUT EN IREF VDD VSS
* BLOCKS
xbias IREF EN VDD VSS VGF VCR VBL IBCSA IBSF IBA1 IBA2 IBA3 IBICON IBBLH ENI ENB bias
xcsa IN OUTHI IBCSA VDD VSS csa
xsf OUTHI CSAOUT IN IBSF ENI VCR VDD VSS sf_buffer
xpz CSAOUT IN SUM1 VGF VDD reset_pz
xshaper SUM1 OUT VBL IBA1 IBA2 IBA3 IBICON VDD VSS shaper
xblh OUT VBL SUM1 IBBLH ENB VDD VSS blh
* WIRE LOADS (estimates, about 0.1 fF/um)
cw_in IN VSS 30f
cw_outhi OUTHI VSS 10f
cw_csaout CSAOUT VSS 40f
cw_sum1 SUM1 VSS 40f
cw_out OUT VSS 30f
cw_vgf VGF VSS 20f
cw_vbl VBL VSS 30f
.ends dulfe
