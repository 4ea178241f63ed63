* hysteresis: diode loads, cross-coupled decision stage and push-pull driver of hout
.subckt hysteresis vdd vss ioutp ioutn vbp hout

* diode loads
* W/L of 1 runs 7.5 uA at about 0.75 V overdrive, so Gm / g_diode is near 4,
* and 13 um2 holds their share of the input offset near 0.45 mV; each doubling of area
* adds about 2 ns to the slow corner's 10 mV delay
xloadp ioutp ioutp vdd vdd sg13_hv_pmos w=3.6u l=3.6u ng=1
xloadn ioutn ioutn vdd vdd sg13_hv_pmos w=3.6u l=3.6u ng=1

* decision tail, 8 PMOS source units, 10 uA
xtail tail vbp vdd vdd sg13_hv_pmos w=40u l=1u ng=8

* decision pair
* W/L of 40 gives about 77 uS at 5 uA (operating point, tt), which sets about 43 mV of
* hysteresis here, 10 mV at the input.
* L stays at 0.5 um because at 0.4 um the length mismatch raised the pair's offset by half.
xdecp decp ioutp tail tail sg13_hv_pmos w=20u l=0.5u ng=4
xdecn decn ioutn tail tail sg13_hv_pmos w=20u l=0.5u ng=4

* cross-coupled load, alpha = 1.5
* Diode and cross device are built from equal 0.6 um fingers (2 and 3), because
* unequal widths let the narrow-width effect move alpha, and the hysteresis, with the corner.
* L of 1.8 um: their current mismatch, divided by the decision pair's Gm and the preamp gain,
* was the second offset term at L = 0.9 um; twice the length halves it (lower Gm, more area)
* for twice the decision-node capacitance.
xdiodep decp decp vss vss sg13_hv_nmos w=1.2u l=1.8u ng=2
xdioden decn decn vss vss sg13_hv_nmos w=1.2u l=1.8u ng=2
xcrossp decp decn vss vss sg13_hv_nmos w=1.8u l=1.8u ng=3
xcrossn decn decp vss vss sg13_hv_nmos w=1.8u l=1.8u ng=3

* push-pull
* one load finger per mirror, half the diode current, 5 uA settled
xmirror pgate decp vss vss sg13_hv_nmos w=0.6u l=1.8u ng=1
xpdiode pgate pgate vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpullup hout pgate vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpulldown hout decn vss vss sg13_hv_nmos w=0.6u l=1.8u ng=1

* wire loads
xcw_tail tail vss cparasitic c=3f
xcw_decp decp vss cparasitic c=2f
xcw_decn decn vss cparasitic c=2f
xcw_pgate pgate vss cparasitic c=2f
.ends hysteresis
