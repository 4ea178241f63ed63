* made-up extracted cell, two wiring capacitors
.subckt cell a b vss
X0 a b vss vss sg13_hv_nmos w=1u l=1u
C0 a vss 2.5f
C1 a b 1.5e-15
.ends cell
