* buffer: two inverters from hout to the output pin
.subckt buffer vdd vss in out

* first inverter, small to keep the load on hout low
xinvn1 mid in vss vss sg13_hv_nmos w=0.3u l=0.6u ng=1
xinvp1 mid in vdd vdd sg13_hv_pmos w=0.6u l=0.5u ng=1

* second inverter, the size of the load inverter, drives it and 50 fF in about 1 ns
xinvn2 out mid vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xinvp2 out mid vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
.ends buffer
