* dulfe bench fixture: supplies, reference, enable, detector and load around the channel.
* Included by the benches, which add the channel as xdut; the detector model is the bench's.
* Polarity: the leakage and the signal charge are both conventional current OUT of IN.
.include ../spice/dulfe.sp

vdd vdd 0 {vdd}
vss vss 0 0
* REFERENCE: 5 uA sunk from IREF by a cascode NMOS mirror, the reference generator's
* output stage. An ideal sink has no compliance while the supplies ramp.
ibref 0 refc 5u
xmr1 refc refc refm vss sg13_hv_nmos w=8u l=4u ng=1 ; cascode diode
xmr2 refm refm vss  vss sg13_hv_nmos w=8u l=4u ng=1 ; mirror diode
xmr3 iref refc refo vss sg13_hv_nmos w=8u l=4u ng=1 ; output cascode
xmr4 refo refm vss  vss sg13_hv_nmos w=8u l=4u ng=1 ; output unit
* enable through 1 kohm (ven: benches/wake.inc, or the enable bench's edge)
ren en_drv en 1k
* detector: 5 pF, its leakage {ileak}, and the charge pulses that each deck adds (iq*)
cdet in 0 5p
ileak in 0 {ileak}
* output load: column bus and the later peak-detect input
cload out 0 2p
