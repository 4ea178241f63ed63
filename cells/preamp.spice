* preamp: PMOS-input folded-cascode transconductor
.subckt preamp vdd vss inp inn ioutp ioutn vbp vbpc vbn vbnc trimp trimn

* tail, 8 PMOS source units under 8 cascode units
xtail tsrc vbp vdd vdd sg13_hv_pmos w=40u l=1u ng=8
* 10 uA, cascode holds the source at the triode-set V_SD
xtailc tail vbpc tsrc vdd sg13_hv_pmos w=40u l=0.5u ng=8

* input pair, wells on the common source
* W/L 40 puts the pair near weak inversion for Gm at no current, and halves the well and gate
* area on the tail node, whose swing after a 0.5 V overload set the recovery at L = 3 um
* (10 mV delay 50.2 against 36.0 ns at ss, 125 C, 2.2 V, 0 V, schematic). L stays at 1.5 um
* because at 1 um the pair sits at the edge of saturation at ff, 125 C and 0 V common mode,
* where 1.5 um leaves it 20 mV above V_Dsat. W L of 90 um2 for a 0.47 mV threshold sigma.
xinp foldp inp tail tail sg13_hv_pmos w=60u l=1.5u ng=12
xinn foldn inn tail tail sg13_hv_pmos w=60u l=1.5u ng=12

* fold sinks, 12 NMOS sink units (7.2/6) each
* 15 uA, so that at full steer the light side's cascode still carries 5 uA; their gm exceeds
* the pair's, so W L of 518 um2 keeps their threshold mismatch near 0.3 mV each
xsinkp foldp vbn vss vss sg13_hv_nmos w=86.4u l=6u ng=12
xsinkn foldn vbn vss vss sg13_hv_nmos w=86.4u l=6u ng=12

* fold cascodes, 10 NMOS cascode units each
* 10 uA at balance, 15 uA at full steer
xcasp ioutp vbnc foldp vss sg13_hv_nmos w=40u l=1u ng=10
xcasn ioutn vbnc foldn vss sg13_hv_nmos w=40u l=1u ng=10

* trim pair, wells on its own common source, on a cascoded 2.5 uA tail
* It adds the trim cell's voltage to the input, scaled by its gm over the input pair's. The pair
* runs at three times the input pair's current density, so that ratio grows from -40 to 125 C by
* about as much as the offset itself does less the rppd ladder's 3 %. At W/L 5/3 (six times the
* density) the step grew by 1.21 over that range, against 1.12 to 1.16 for the offset.
xtrimtail trimsrc vbp vdd vdd sg13_hv_pmos w=10u l=1u ng=2
xtrimtailc trimtail vbpc trimsrc vdd sg13_hv_pmos w=10u l=0.5u ng=2
xtrimp foldp trimp trimtail trimtail sg13_hv_pmos w=10u l=3u ng=2
xtrimn foldn trimn trimtail trimtail sg13_hv_pmos w=10u l=3u ng=2

.ends preamp
