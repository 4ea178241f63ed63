* preamp: PMOS-input folded-cascode transconductor
.subckt preamp vdd vss inp inn ioutp ioutn vbp vbpc vbn vbnc

* tail, 8 PMOS source units under 8 cascode units
xtail tsrc vbp vdd vdd sg13_hv_pmos w=40u l=1u ng=8
* 10 uA, cascode holds the source at the triode-set V_SD
xtailc tail vbpc tsrc vdd sg13_hv_pmos w=40u l=0.5u ng=8

* input pair, wells on the common source
* L of 3 um raises V_SG, and with it the tail, so the pair keeps its V_SD at 0 V common
* mode when hot; W L of 180 um2 for a 0.34 mV threshold sigma
xinp foldp inp tail tail sg13_hv_pmos w=60u l=3u ng=12
xinn foldn inn tail tail sg13_hv_pmos w=60u l=3u ng=12

* fold sinks, 12 NMOS sink units (7.2/6) each
* 15 uA, so that at full steer the light side's cascode still carries 5 uA; their gm exceeds
* the pair's, so W L of 518 um2 keeps their threshold mismatch near 0.3 mV each
xsinkp foldp vbn vss vss sg13_hv_nmos w=86.4u l=6u ng=12
xsinkn foldn vbn vss vss sg13_hv_nmos w=86.4u l=6u ng=12

* fold cascodes, 10 NMOS cascode units each
* 10 uA at balance, 15 uA at full steer
xcasp ioutp vbnc foldp vss sg13_hv_nmos w=40u l=1u ng=10
xcasn ioutn vbnc foldn vss sg13_hv_nmos w=40u l=1u ng=10

.ends preamp
