* preamp: PMOS-input folded-cascode transconductor
.subckt preamp vdd vss inp inn ioutp ioutn vbp vbpc vbn vbnc

* tail, 8 PMOS source units under 8 cascode units
xtail tsrc vbp vdd vdd sg13_hv_pmos w=40u l=1u ng=8
* 10 uA, cascode holds the source at the triode-set V_SD
xtailc tail vbpc tsrc vdd sg13_hv_pmos w=40u l=0.5u ng=8

* input pair, wells on the common source
* W/L 80 moves it deeper into weak inversion, for about 90 uS instead of 75 uS at W/L 40,
* which divides every later offset term; W L of 180 um2 for a 0.34 mV threshold sigma
xinp foldp inp tail tail sg13_hv_pmos w=60u l=3u ng=12
xinn foldn inn tail tail sg13_hv_pmos w=60u l=3u ng=12

* fold sinks, 10 NMOS sink units (7.2/6) each
* 12.5 uA at 0.13 to 0.15 V overdrive gives Gm near 130 uS, more than the pair's,
* so their threshold mismatch is the largest offset term: W L of 432 um2 gives 0.34 mV
* threshold sigma each, about 0.7 mV at the input for the two
xsinkp foldp vbn vss vss sg13_hv_nmos w=86.4u l=6u ng=12
xsinkn foldn vbn vss vss sg13_hv_nmos w=86.4u l=6u ng=12

* fold cascodes, 10 NMOS cascode units each
* 7.5 uA at balance, 12.5 uA at full steer
xcasp ioutp vbnc foldp vss sg13_hv_nmos w=40u l=1u ng=10
xcasn ioutn vbnc foldn vss sg13_hv_nmos w=40u l=1u ng=10

.ends preamp
