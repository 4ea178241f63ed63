* hysteresis: diode loads, cross-coupled decision stage and push-pull driver of hout
.subckt hysteresis vdd vss ioutp ioutn vbp vbn hout

* diode loads
* W/L of 1 runs 7.5 uA at about 0.75 V overdrive, so Gm / g_diode is near 4,
* and 13 um2 holds their share of the input offset near 0.45 mV; each doubling of area
* adds about 2 ns to the slow corner's 10 mV delay
xloadp ioutp ioutp vdd vdd sg13_hv_pmos w=4.2u l=3.2u ng=1
xloadn ioutn ioutn vdd vdd sg13_hv_pmos w=4.2u l=3.2u ng=1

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
xdiodep decp decp vss vss sg13_hv_nmos w=1.8u l=1.8u ng=3
xdioden decn decn vss vss sg13_hv_nmos w=1.8u l=1.8u ng=3
xcrossp decp decn vss vss sg13_hv_nmos w=2.4u l=1.8u ng=4
xcrossn decn decp vss vss sg13_hv_nmos w=2.4u l=1.8u ng=4

* push-pull
* one load finger per mirror, half the diode current, 5 uA settled
xmirror pgate decp vss vss sg13_hv_nmos w=0.6u l=1.8u ng=1
xpdiode pgate pgate vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpullup hout pgate vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpulldown hout decn vss vss sg13_hv_nmos w=0.6u l=1.8u ng=1

* bias-valid clamp
* Without bias the push-pull floats and out can settle either way, which a buck converter
* reads as a false trip. A sink unit on vbn (the last bias line to settle) holds hold low
* once the bias is up; until then an always-on PMOS string pulls hold high and the clamp
* pulls hout low. The string is eight 0.5/10 units for 0.1 to 0.6 uA over the supply range,
* so one sink unit (1 uA) wins before vbn is within about 50 mV of its final value.
xhold_pull1 hold vss hold_1 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull2 hold_1 vss hold_2 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull3 hold_2 vss hold_3 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull4 hold_3 vss hold_4 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull5 hold_4 vss hold_5 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull6 hold_5 vss hold_6 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull7 hold_6 vss hold_7 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull8 hold_7 vss vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* The string is too weak to follow a fast supply ramp below about 1.2 V, where pull-up
* leakage can lift hout to vdd/2, so hold is coupled to vdd by the gate of a 5/5 NMOS
* (about 40 fF against 15 fF on hold) and rises with the supply.
xhold_couple hold vdd hold vss sg13_hv_nmos w=5u l=5u ng=1
xhold_sense hold vbn vss vss sg13_hv_nmos w=7.2u l=6u ng=1
xhold_clamp hout hold vss vss sg13_hv_nmos w=1u l=0.6u ng=1

* wire loads
xcw_tail tail vss cparasitic c=3f
xcw_decp decp vss cparasitic c=2f
xcw_decn decn vss cparasitic c=2f
xcw_pgate pgate vss cparasitic c=2f
.ends hysteresis
