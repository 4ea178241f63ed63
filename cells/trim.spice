* trim: sign-magnitude ladder that sets the trim pair's gates, trimp and trimn
.subckt trim vdd vss vbp vbpc vbn vbnc trim0 trim1 trim2 trim3 trim4 trim5 trimsign trimp trimn

* code inverters
xinv0_n trim0b trim0 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xinv0_p trim0b trim0 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xinv1_n trim1b trim1 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xinv1_p trim1b trim1 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xinv2_n trim2b trim2 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xinv2_p trim2b trim2 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xinv3_n trim3b trim3 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xinv3_p trim3b trim3 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xinv4_n trim4b trim4 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xinv4_p trim4b trim4 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xinv5_n trim5b trim5 vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xinv5_p trim5b trim5 vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1
xinvsign_n trimsignb trimsign vss vss sg13_hv_nmos w=0.5u l=0.6u ng=1
xinvsign_p trimsignb trimsign vdd vdd sg13_hv_pmos w=1u l=0.5u ng=1

* ladder base, a replica of the fold node
* A sink unit under a cascode as in the fold holds base near the fold nodes' own voltage, so the
* trim pair, whose gates sit on the ladder, keeps at least the input pair's room at 0 V common
* mode when hot. The sink takes both ladder currents, and the cascode the rest, about 0.5 uA, at
* the fold cascodes' density.
xbase_sink s0 vbn vss vss sg13_hv_nmos w=7.2u l=6u ng=1
xbase_casc vdd vbnc s0 vss sg13_hv_nmos w=2.5u l=1u ng=1

* ladder and zero currents, about 0.27 uA each under a quarter cascode unit
* The reference is flat in temperature, so the step's drift is set here. A copy of the bias unit
* (5/1) at L = 1.5 um (1.88/1.5) grows its current about 9 % from -40 to 125 C, which with the
* rppd units' +170 ppm/K and the trim pair's gm ratio makes the step grow 1.14 times over that range, as the
* offset does (1.12 to 1.16). An exact quarter unit (1.25/1) made it 1.05 to 1.07, and a 2.5/2
* copy 1.19 to 1.21. The zero branch runs the same current through one device as long as the six
* bypass switches in series, so code 0 gives trimp = trimn whatever their on-resistance.
xladder_source ladder_src vbp vdd vdd sg13_hv_pmos w=1.88u l=1.5u ng=1
xladder_casc s6 vbpc ladder_src vdd sg13_hv_pmos w=1.25u l=0.5u ng=1
xzero_source zero_src vbp vdd vdd sg13_hv_pmos w=1.88u l=1.5u ng=1
xzero_casc zero_top vbpc zero_src vdd sg13_hv_pmos w=1.25u l=0.5u ng=1
xzero zero_top vdd s0 vss sg13_hv_nmos w=12u l=3.6u ng=3

* bypass switches, one across each segment, closed while its bit is low
* 12/0.6 leaves about 300 ohm at ss, -40 C, 2.2 V, 7 % of a unit, so the largest step (at the
* carry from 31 to 32) is about 1.2 steps and every step is positive.
xsw5 s6 trim5b s5 vss sg13_hv_nmos w=12u l=0.6u ng=3
xsw4 s5 trim4b s4 vss sg13_hv_nmos w=12u l=0.6u ng=3
xsw3 s4 trim3b s3 vss sg13_hv_nmos w=12u l=0.6u ng=3
xsw2 s3 trim2b s2 vss sg13_hv_nmos w=12u l=0.6u ng=3
xsw1 s2 trim1b s1 vss sg13_hv_nmos w=12u l=0.6u ng=3
xsw0 s1 trim0b s0 vss sg13_hv_nmos w=12u l=0.6u ng=3

* sign: trimn on the ladder's top for a positive code, which raises the trip points
* The gates carry no current, so these switches add no error.
xsign_p0 trimp trimsignb zero_top vss sg13_hv_nmos w=1u l=0.6u ng=1
xsign_p1 trimp trimsign s6 vss sg13_hv_nmos w=1u l=0.6u ng=1
xsign_n0 trimn trimsignb s6 vss sg13_hv_nmos w=1u l=0.6u ng=1
xsign_n1 trimn trimsign zero_top vss sg13_hv_nmos w=1u l=0.6u ng=1

* ladder, 63 rppd units of 8/0.5 um (4.2 kOhm), in segments of 32, 16, 8, 4, 2 and 1 from the top
* About 0.27 uA makes a unit 1.1 mV at the trim pair's gates, a step of about 0.19 mV at the input
* and a range of about 12 mV each way.
xr5_1 s6 s5_1 vss rppd w=0.5e-6 l=8e-6
xr5_2 s5_1 s5_2 vss rppd w=0.5e-6 l=8e-6
xr5_3 s5_2 s5_3 vss rppd w=0.5e-6 l=8e-6
xr5_4 s5_3 s5_4 vss rppd w=0.5e-6 l=8e-6
xr5_5 s5_4 s5_5 vss rppd w=0.5e-6 l=8e-6
xr5_6 s5_5 s5_6 vss rppd w=0.5e-6 l=8e-6
xr5_7 s5_6 s5_7 vss rppd w=0.5e-6 l=8e-6
xr5_8 s5_7 s5_8 vss rppd w=0.5e-6 l=8e-6
xr5_9 s5_8 s5_9 vss rppd w=0.5e-6 l=8e-6
xr5_10 s5_9 s5_10 vss rppd w=0.5e-6 l=8e-6
xr5_11 s5_10 s5_11 vss rppd w=0.5e-6 l=8e-6
xr5_12 s5_11 s5_12 vss rppd w=0.5e-6 l=8e-6
xr5_13 s5_12 s5_13 vss rppd w=0.5e-6 l=8e-6
xr5_14 s5_13 s5_14 vss rppd w=0.5e-6 l=8e-6
xr5_15 s5_14 s5_15 vss rppd w=0.5e-6 l=8e-6
xr5_16 s5_15 s5_16 vss rppd w=0.5e-6 l=8e-6
xr5_17 s5_16 s5_17 vss rppd w=0.5e-6 l=8e-6
xr5_18 s5_17 s5_18 vss rppd w=0.5e-6 l=8e-6
xr5_19 s5_18 s5_19 vss rppd w=0.5e-6 l=8e-6
xr5_20 s5_19 s5_20 vss rppd w=0.5e-6 l=8e-6
xr5_21 s5_20 s5_21 vss rppd w=0.5e-6 l=8e-6
xr5_22 s5_21 s5_22 vss rppd w=0.5e-6 l=8e-6
xr5_23 s5_22 s5_23 vss rppd w=0.5e-6 l=8e-6
xr5_24 s5_23 s5_24 vss rppd w=0.5e-6 l=8e-6
xr5_25 s5_24 s5_25 vss rppd w=0.5e-6 l=8e-6
xr5_26 s5_25 s5_26 vss rppd w=0.5e-6 l=8e-6
xr5_27 s5_26 s5_27 vss rppd w=0.5e-6 l=8e-6
xr5_28 s5_27 s5_28 vss rppd w=0.5e-6 l=8e-6
xr5_29 s5_28 s5_29 vss rppd w=0.5e-6 l=8e-6
xr5_30 s5_29 s5_30 vss rppd w=0.5e-6 l=8e-6
xr5_31 s5_30 s5_31 vss rppd w=0.5e-6 l=8e-6
xr5_32 s5_31 s5 vss rppd w=0.5e-6 l=8e-6
xr4_1 s5 s4_1 vss rppd w=0.5e-6 l=8e-6
xr4_2 s4_1 s4_2 vss rppd w=0.5e-6 l=8e-6
xr4_3 s4_2 s4_3 vss rppd w=0.5e-6 l=8e-6
xr4_4 s4_3 s4_4 vss rppd w=0.5e-6 l=8e-6
xr4_5 s4_4 s4_5 vss rppd w=0.5e-6 l=8e-6
xr4_6 s4_5 s4_6 vss rppd w=0.5e-6 l=8e-6
xr4_7 s4_6 s4_7 vss rppd w=0.5e-6 l=8e-6
xr4_8 s4_7 s4_8 vss rppd w=0.5e-6 l=8e-6
xr4_9 s4_8 s4_9 vss rppd w=0.5e-6 l=8e-6
xr4_10 s4_9 s4_10 vss rppd w=0.5e-6 l=8e-6
xr4_11 s4_10 s4_11 vss rppd w=0.5e-6 l=8e-6
xr4_12 s4_11 s4_12 vss rppd w=0.5e-6 l=8e-6
xr4_13 s4_12 s4_13 vss rppd w=0.5e-6 l=8e-6
xr4_14 s4_13 s4_14 vss rppd w=0.5e-6 l=8e-6
xr4_15 s4_14 s4_15 vss rppd w=0.5e-6 l=8e-6
xr4_16 s4_15 s4 vss rppd w=0.5e-6 l=8e-6
xr3_1 s4 s3_1 vss rppd w=0.5e-6 l=8e-6
xr3_2 s3_1 s3_2 vss rppd w=0.5e-6 l=8e-6
xr3_3 s3_2 s3_3 vss rppd w=0.5e-6 l=8e-6
xr3_4 s3_3 s3_4 vss rppd w=0.5e-6 l=8e-6
xr3_5 s3_4 s3_5 vss rppd w=0.5e-6 l=8e-6
xr3_6 s3_5 s3_6 vss rppd w=0.5e-6 l=8e-6
xr3_7 s3_6 s3_7 vss rppd w=0.5e-6 l=8e-6
xr3_8 s3_7 s3 vss rppd w=0.5e-6 l=8e-6
xr2_1 s3 s2_1 vss rppd w=0.5e-6 l=8e-6
xr2_2 s2_1 s2_2 vss rppd w=0.5e-6 l=8e-6
xr2_3 s2_2 s2_3 vss rppd w=0.5e-6 l=8e-6
xr2_4 s2_3 s2 vss rppd w=0.5e-6 l=8e-6
xr1_1 s2 s1_1 vss rppd w=0.5e-6 l=8e-6
xr1_2 s1_1 s1 vss rppd w=0.5e-6 l=8e-6
xr0_1 s1 s0 vss rppd w=0.5e-6 l=8e-6
.ends trim
