* bias: triode-referenced high-swing cascode bias
.subckt bias vdd vss ibias vbp vbpc vbn vbnc

* pin diode MN0, the ibias line gates every NMOS feed
* 8 sink units for 1:8 copies, and the pin at 0.6 to 0.8 V leaves the reference mirror saturated at 2.2 V
xmn0 ibias ibias vss vss sg13_hv_nmos w=28.8u l=3u ng=8

* cascode gate vcn0 for the NMOS feeds
* The copies here are left uncascoded because this branch only sets a gate voltage.
* sink unit
xcg_sink cgp ibias vss vss sg13_hv_nmos w=3.6u l=3u ng=1
* PMOS source units, 1.25 uA
xcg_diode cgp cgp vdd vdd sg13_hv_pmos w=5u l=1u ng=1
xcg_copy vcn0 cgp vdd vdd sg13_hv_pmos w=5u l=1u ng=1
* W/L 1/6 for about 0.4 V overdrive, which holds the feed sinks 0.11 to 0.14 V above V_Dsat
xcg_ref vcn0 vcn0 vss vss sg13_hv_nmos w=1u l=6u ng=1

* NMOS feeds, sink unit under cascode unit
* cascode unit 4/1: 1.25 uA at about 0.08 V overdrive, so it takes little of the stack's headroom
xsink_vbp nfeed_vbp ibias vss vss sg13_hv_nmos w=3.6u l=3u ng=1
xcasc_vbp vbp vcn0 nfeed_vbp vss sg13_hv_nmos w=4u l=1u ng=1
xsink_m7p nfeed_m7p ibias vss vss sg13_hv_nmos w=3.6u l=3u ng=1
xcasc_m7p vg7p vcn0 nfeed_m7p vss sg13_hv_nmos w=4u l=1u ng=1
xsink_vbpc nfeed_vbpc ibias vss vss sg13_hv_nmos w=3.6u l=3u ng=1
xcasc_vbpc vbpc vcn0 nfeed_vbpc vss sg13_hv_nmos w=4u l=1u ng=1

* vbp replica, source unit under cascode unit as in the preamp tail
xrep_source rep_psrc vbp vdd vdd sg13_hv_pmos w=5u l=1u ng=1
xrep_pcasc vbp vbpc rep_psrc vdd sg13_hv_pmos w=5u l=0.5u ng=1

* PMOS gate reference and triode
* After High-Swing Bias 4 in EECS 240 Analog Integrated Circuits, Lecture 7: Current Sources.
* M7p W/L 1/4 for an overdrive of about 0.55 V
xm7p vg7p vg7p vdd vdd sg13_hv_pmos w=1u l=4u ng=1
* m = L6/L7 = 0.875 sets V_SD6 0.1 to 0.15 V above the source unit's V_Dsat
* V_SD6 is steep in m near 1, so M6p and M7p must be drawn as a matched pair.
* M6p stays in triode while I6 / I7 < 1 / m = 1.14: 14 % of room against about 3 % sigma of
* the vbpc and m7p feeds' ratio.
xm6p p6 vg7p vdd vdd sg13_hv_pmos w=1u l=3.5u ng=1
* cascode unit replica
xm5p vbpc vbpc p6 vdd sg13_hv_pmos w=5u l=0.5u ng=1

* PMOS feeds, source unit under cascode unit
* source units 10/2, W/L of the tail's, at four times the area: their mismatch sets how near
* M6n comes to saturation. Cascode unit 5/0.5 at about 0.1 V overdrive, short since it sets
* no current.
xsource_vbn pfeed_vbn vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xpcasc_vbn vbn vbpc pfeed_vbn vdd sg13_hv_pmos w=5u l=0.5u ng=1
xsource_m7n pfeed_m7n vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xpcasc_m7n vg7n vbpc pfeed_m7n vdd sg13_hv_pmos w=5u l=0.5u ng=1
xsource_vbnc pfeed_vbnc vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xpcasc_vbnc vbnc vbpc pfeed_vbnc vdd sg13_hv_pmos w=5u l=0.5u ng=1

* vbn replica, sink unit under cascode unit as in the fold
xrep_sink rep_nsink vbn vss vss sg13_hv_nmos w=7.2u l=6u ng=1
xrep_ncasc vbn vbnc rep_nsink vss sg13_hv_nmos w=4u l=1u ng=1

* NMOS gate reference and triode
* M7n is ten series units of 1/2.5. The upper units sit on their own drop, and their body
* effect, which grows with temperature, offsets the rise of V_ov7, so V_DS6 tracks the sinks'
* V_Dsat: 112 to 141 mV of margin over process and -40 to 125 C, against 104 to 173 mV for one
* long device.
xm7n_1 vg7n vg7n m7n_1 vss sg13_hv_nmos w=1u l=2.5u ng=1
xm7n_2 m7n_1 vg7n m7n_2 vss sg13_hv_nmos w=1u l=2.5u ng=1
xm7n_3 m7n_2 vg7n m7n_3 vss sg13_hv_nmos w=1u l=2.5u ng=1
xm7n_4 m7n_3 vg7n m7n_4 vss sg13_hv_nmos w=1u l=2.5u ng=1
xm7n_5 m7n_4 vg7n m7n_5 vss sg13_hv_nmos w=1u l=2.5u ng=1
xm7n_6 m7n_5 vg7n m7n_6 vss sg13_hv_nmos w=1u l=2.5u ng=1
xm7n_7 m7n_6 vg7n m7n_7 vss sg13_hv_nmos w=1u l=2.5u ng=1
xm7n_8 m7n_7 vg7n m7n_8 vss sg13_hv_nmos w=1u l=2.5u ng=1
xm7n_9 m7n_8 vg7n m7n_9 vss sg13_hv_nmos w=1u l=2.5u ng=1
xm7n_10 m7n_9 vg7n vss vss sg13_hv_nmos w=1u l=2.5u ng=1
* M6n, two series units of 1/9, m = 18/25 = 0.72 by length. M6n saturates once I6 / I7
* rises about 18 % above nominal, so its two feeds are source units of 10/2 (2 % sigma).
xm6n_1 n6 vg7n m6n_1 vss sg13_hv_nmos w=1u l=9u ng=1
xm6n_2 m6n_1 vg7n vss vss sg13_hv_nmos w=1u l=9u ng=1
* cascode unit replica
xm5n vbnc vbnc n6 vss sg13_hv_nmos w=4u l=1u ng=1

.ends bias
