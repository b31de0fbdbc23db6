* reset_pz: continuous reset Mf, Cf, and the pole-zero copy Mz, Cz

.subckt reset_pz CSAOUT IN SUM1 VGF VDD

* ---- Cf: the unit at 100.6% of its area: Cz/Cf = 18.89 at every cap
* corner, gain centred on the corners' spread; CSAOUT steps Q/Cf ----
xcf   IN CSAOUT cap_cmim w=10.03u l=10.03u
* ---- Mf: the unit at the same 100.6% of its width, Mz/Mf = Cz/Cf;
* source and well at CSAOUT, weak inversion at the leakage current ----
xmf   IN VGF CSAOUT CSAOUT sg13_hv_pmos w=34.2u l=10u ng=4

* ---- Cz = 19 units of Cf, CSAOUT to SUM1 ----
xcz1  SUM1 CSAOUT cap_cmim w=10u l=10u
xcz2  SUM1 CSAOUT cap_cmim w=10u l=10u
xcz3  SUM1 CSAOUT cap_cmim w=10u l=10u
xcz4  SUM1 CSAOUT cap_cmim w=10u l=10u
xcz5  SUM1 CSAOUT cap_cmim w=10u l=10u
xcz6  SUM1 CSAOUT cap_cmim w=10u l=10u
xcz7  SUM1 CSAOUT cap_cmim w=10u l=10u
xcz8  SUM1 CSAOUT cap_cmim w=10u l=10u
xcz9  SUM1 CSAOUT cap_cmim w=10u l=10u
xcz10 SUM1 CSAOUT cap_cmim w=10u l=10u
xcz11 SUM1 CSAOUT cap_cmim w=10u l=10u
xcz12 SUM1 CSAOUT cap_cmim w=10u l=10u
xcz13 SUM1 CSAOUT cap_cmim w=10u l=10u
xcz14 SUM1 CSAOUT cap_cmim w=10u l=10u
xcz15 SUM1 CSAOUT cap_cmim w=10u l=10u
xcz16 SUM1 CSAOUT cap_cmim w=10u l=10u
xcz17 SUM1 CSAOUT cap_cmim w=10u l=10u
xcz18 SUM1 CSAOUT cap_cmim w=10u l=10u
xcz19 SUM1 CSAOUT cap_cmim w=10u l=10u

* ---- Mz = 19 units of Mf, same gate and source: SUM1 gets 19x the
* current of Mf, so the feedback pole cancels at any leakage ----
xmz1  SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz2  SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz3  SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz4  SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz5  SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz6  SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz7  SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz8  SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz9  SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz10 SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz11 SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz12 SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz13 SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz14 SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz15 SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz16 SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz17 SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz18 SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4
xmz19 SUM1 VGF CSAOUT CSAOUT sg13_hv_pmos w=34u l=10u ng=4

.ends reset_pz
