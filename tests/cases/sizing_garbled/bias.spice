* sizing reader case: M6n's length has no unit
.subckt bias vdd vss ibias vbp vbpc vbn vbnc
xm7n_1 vg7n vg7n m7n_1 vss sg13_hv_nmos w=1u l=2.5u ng=1
xm7n_2 m7n_1 vg7n vss vss sg13_hv_nmos w=1u l=2.5u ng=1
xm6n_1 n6 vg7n m6n_1 vss sg13_hv_nmos w=1u l=9 ng=1
xm6n_2 m6n_1 vg7n vss vss sg13_hv_nmos w=1u l=9u ng=1
xm7p vg7p vg7p vdd vdd sg13_hv_pmos w=1u l=4u ng=1
xm6p p6 vg7p vdd vdd sg13_hv_pmos w=1u l=3.5u ng=1
.ends bias
