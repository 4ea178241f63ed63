* hysteresis: diode loads, cross-coupled decision stage and push-pull driver of hout
.subckt hysteresis vdd vss ioutp ioutn vbp hold hout

* diode loads
* W/L 1.3 at the fold's 10 uA gives a gain Gm / g_diode of 2.4 at ss, 125 C (DC sweep,
* extracted preamp); 13 um2 holds their share of the input offset near 0.45 mV, and every
* doubling of area adds about 2 ns to the slow corner's 10 mV delay
xloadp ioutp ioutp vdd vdd sg13_hv_pmos w=4.2u l=3.2u ng=1
xloadn ioutn ioutn vdd vdd sg13_hv_pmos w=4.2u l=3.2u ng=1

* decision tail, 12 PMOS source units, 15 uA
* The drawn decision nodes carry their wiring, and the extra 5 uA regenerates them 3 to 4 ns
* sooner at ss, 125 C, 2.2 V for 10 fF of wiring on each.
xtail tail vbp vdd vdd sg13_hv_pmos w=60u l=1u ng=12

* decision pair
* W/L 40 keeps it near weak inversion, so its band scales with kT/q. With the 15 uA tail its
* width sets the band against alpha: 20 um gives 9.0 to 15.4 mV at the pins over the CI
* points, 16 um 16.3 mV and 13.2 um 17.4 mV at ss, 125 C. L stays at 0.5 um because at
* 0.4 um the length mismatch raised the pair's offset by half.
xdecp decp ioutp tail tail sg13_hv_pmos w=20u l=0.5u ng=4
xdecn decn ioutn tail tail sg13_hv_pmos w=20u l=0.5u ng=4

* diode and cross-coupled loads, alpha = 7/5
* Both are built from equal 0.4 um fingers (5 and 7), because unequal widths let the
* narrow-width effect move alpha, and the hysteresis, with the corner.
* L of 1.2 um: the decision nodes' charge sets the regeneration, and going from 1.8 to 1.2 um
* took 8 ns off the 10 mV delay at ss, 125 C, 2.2 V. Their current mismatch, divided by the
* decision pair's gm and the preamp gain, is the second offset term.
xdiodep decp decp vss vss sg13_hv_nmos w=2u l=1.2u ng=5
xdioden decn decn vss vss sg13_hv_nmos w=2u l=1.2u ng=5
xcrossp decp decn vss vss sg13_hv_nmos w=2.8u l=1.2u ng=7
xcrossn decn decp vss vss sg13_hv_nmos w=2.8u l=1.2u ng=7

* push-pull
* two fingers a mirror of the decision loads' finger, 2/5 of the decision diode's current
xmirror pgate decp vss vss sg13_hv_nmos w=0.8u l=1.2u ng=2
xpdiode pgate pgate vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpullup hout pgate vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xpulldown hout decn vss vss sg13_hv_nmos w=0.8u l=1.2u ng=2

* bias-valid clamp
* Without bias the push-pull floats and out can settle either way, which a buck converter
* reads as a false trip. An always-on PMOS string pulls hold high, the clamp pulls hout low and
* the decision stage is preset low, until the enable cell pulls hold down once the bias is
* valid (or pulls it high at once when en falls). The string is twelve 0.5/10 units, at most
* 0.62 uA (ff, -40 C, 3.6 V). The clamp has two fingers of 1/0.6 to hold hout against the
* two-finger push-pull.
xhold_pull1 hold vss hold_1 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull2 hold_1 vss hold_2 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull3 hold_2 vss hold_3 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull4 hold_3 vss hold_4 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull5 hold_4 vss hold_5 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull6 hold_5 vss hold_6 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull7 hold_6 vss hold_7 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull8 hold_7 vss hold_8 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull9 hold_8 vss hold_9 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull10 hold_9 vss hold_10 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull11 hold_10 vss hold_11 vdd sg13_hv_pmos w=0.5u l=10u ng=1
xhold_pull12 hold_11 vss vdd vdd sg13_hv_pmos w=0.5u l=10u ng=1
* Below about 1.2 V the string is in weak inversion and cannot charge hold as fast as the
* supply ramps, and leakage of the pull-up then lifts hout to vdd/2. A 54 fF MIM capacitor
* to vdd, against about 15 fF on hold, makes hold follow the supply from 0 V.
xhold_couple vdd hold cap_cmim w=6u l=6u
xhold_clamp hout hold vss vss sg13_hv_nmos w=2u l=0.6u ng=2
* hold also presets the decision stage to its low state (decp low, decn high), so a release
* while the preamp has no room yet leaves out low inside the hysteresis band. The matching
* device on decn is held off and only balances the two nodes' capacitance.
xhold_preset decp hold vss vss sg13_hv_nmos w=0.4u l=1.2u ng=1
xhold_match decn vss vss vss sg13_hv_nmos w=0.4u l=1.2u ng=1
.ends hysteresis
