* sizing reader cases: stacks of series units, good and bad
.subckt bias vdd vss

* three units of 1/2.5, one device of 1/7.5
xgood_1 top g mid1 vss sg13_hv_nmos w=1u l=2.5u ng=1
xgood_2 mid1 g mid2 vss sg13_hv_nmos w=1u l=2.5u ng=1
xgood_3 mid2 g vss vss sg13_hv_nmos w=1u l=2.5u ng=1

* one device of four fingers
xfingers d g vss vss sg13_hv_pmos w=2.4u l=1.8u ng=4

* second unit wider
xwide_1 top g mid3 vss sg13_hv_nmos w=1u l=9u ng=1
xwide_2 mid3 g vss vss sg13_hv_nmos w=2u l=9u ng=1

* second unit's drain not on the first unit's source
xopen_1 top g mid4 vss sg13_hv_nmos w=1u l=9u ng=1
xopen_2 mid5 g vss vss sg13_hv_nmos w=1u l=9u ng=1

* unit 2 missing
xgap_1 top g mid6 vss sg13_hv_nmos w=1u l=9u ng=1
xgap_3 mid6 g vss vss sg13_hv_nmos w=1u l=9u ng=1

* other devices are not read
xcw top vss cparasitic c=2f
.ends bias
