* bias_diode: cascode gates from plain diodes, for comparison with the triode-referenced bias
.subckt bias vdd vss ibias vbp vbpc vbn vbnc

* pin diode, as in bias
xmn0 ibias ibias vss vss sg13_hv_nmos w=28.8u l=3u ng=8

* cascode gate vcn0 for the NMOS feeds
xcg_sink cgp ibias vss vss sg13_hv_nmos w=3.6u l=3u ng=1
xcg_diode cgp cgp vdd vdd sg13_hv_pmos w=5u l=1u ng=1
xcg_copy vcn0 cgp vdd vdd sg13_hv_pmos w=5u l=1u ng=1
xcg_ref vcn0 vcn0 vss vss sg13_hv_nmos w=1u l=6u ng=1

* NMOS feeds, sink unit under cascode unit
xsink_vbp nfeed_vbp ibias vss vss sg13_hv_nmos w=3.6u l=3u ng=1
xcasc_vbp vbp vcn0 nfeed_vbp vss sg13_hv_nmos w=4u l=1u ng=1
xsink_vbpc nfeed_vbpc ibias vss vss sg13_hv_nmos w=3.6u l=3u ng=1
xcasc_vbpc vbpc vcn0 nfeed_vbpc vss sg13_hv_nmos w=4u l=1u ng=1

* vbp replica
xrep_source rep_psrc vbp vdd vdd sg13_hv_pmos w=5u l=1u ng=1
xrep_pcasc vbp vbpc rep_psrc vdd sg13_hv_pmos w=5u l=0.5u ng=1

* vbpc diode
* 0.8/1.54 puts vbpc 1.026 V below vdd at tt, 3.3 V, 27 C, where the triode bias puts it, so
* the tail source starts from the same margin. The diode's source is on its well; the cascodes
* it biases sit one V_SD below theirs and see body effect that the diode does not.
xdiode_p vbpc vbpc vdd vdd sg13_hv_pmos w=0.8u l=1.54u ng=1

* PMOS feeds, source unit under cascode unit
xsource_vbn pfeed_vbn vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xpcasc_vbn vbn vbpc pfeed_vbn vdd sg13_hv_pmos w=5u l=0.5u ng=1
xsource_vbnc pfeed_vbnc vbp vdd vdd sg13_hv_pmos w=10u l=2u ng=1
xpcasc_vbnc vbnc vbpc pfeed_vbnc vdd sg13_hv_pmos w=5u l=0.5u ng=1

* vbn replica
xrep_sink rep_nsink vbn vss vss sg13_hv_nmos w=7.2u l=6u ng=1
xrep_ncasc vbn vbnc rep_nsink vss sg13_hv_nmos w=4u l=1u ng=1

* vbnc diode
* 1/7.65 puts vbnc at 1.014 V at the same point, as the triode bias does. Its feed gives it
* about 1.0 uA there, not 1.25 uA, so it was sized in place.
xdiode_n vbnc vbnc vss vss sg13_hv_nmos w=1u l=7.65u ng=1

.ends bias
