* preamp: PMOS-input folded-cascode transconductor
.subckt preamp vdd vss inp inn ioutp ioutn vbp vbpc vbn vbnc

* tail, 8 PMOS source units under 8 cascode units
xtail tsrc vbp vdd vdd sg13_hv_pmos w=40u l=1u ng=8
* 10 uA, cascode holds the source at the triode-set V_SD
xtailc tail vbpc tsrc vdd sg13_hv_pmos w=40u l=0.5u ng=8

* input pair, wells on the common source
* W L of 40 um2 for a 0.7 mV sigma, W/L 40 keeps it near weak inversion for Gm
xinp foldp inp tail tail sg13_hv_pmos w=40u l=1u ng=4
xinn foldn inn tail tail sg13_hv_pmos w=40u l=1u ng=4

* fold sinks, 10 NMOS sink units each
* 12.5 uA at 0.13 to 0.15 V overdrive, W L of 108 um2 for matching
xsinkp foldp vbn vss vss sg13_hv_nmos w=36u l=3u ng=10
xsinkn foldn vbn vss vss sg13_hv_nmos w=36u l=3u ng=10

* fold cascodes, 10 NMOS cascode units each
* 7.5 uA at balance, 12.5 uA at full steer
xcasp ioutp vbnc foldp vss sg13_hv_nmos w=40u l=1u ng=10
xcasn ioutn vbnc foldn vss sg13_hv_nmos w=40u l=1u ng=10

* wire loads
xcw_tsrc tsrc vss cparasitic c=4f
xcw_tail tail vss cparasitic c=6f
xcw_foldp foldp vss cparasitic c=6f
xcw_foldn foldn vss cparasitic c=6f
.ends preamp
