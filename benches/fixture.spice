* bench fixtures: reference mirror and output load

* The chip's bias distribution in miniature: an ideal 10 uA that ramps with
* the supply (full from 1.5 V up), into a diode-connected PMOS cascode stack,
* copied 1:1 into ibias by an identical stack with real compliance.
.subckt reference vsup vss ibias
bref gb vss i = 10u * min(1, max(0, v(vsup, vss) / 1.5))
xda ga ga vsup vsup sg13_hv_pmos w=20u l=1u ng=2
xdb gb gb ga vsup sg13_hv_pmos w=20u l=1u ng=2
xma mid ga vsup vsup sg13_hv_pmos w=20u l=1u ng=2
xmb ibias gb mid vsup sg13_hv_pmos w=20u l=1u ng=2
cpin ibias vss 1p
* At ss, -40 C, 2.2 V the two diodes leave the ideal source about 0.2 V, and without a
* capacitance on its node a fast supply ramp ended on a too small timestep there.
cgb gb vss 100f
.ends reference

* sized sg13_hv inverter and 50 fF
.subckt load vdd vss in
xln next in vss vss sg13_hv_nmos w=1u l=0.6u ng=1
xlp next in vdd vdd sg13_hv_pmos w=2u l=0.5u ng=1
cload in vss 50f
.ends load

* differential drive: each input through 1 kOhm from vcm +/- vid/2
.subckt drive cm vid inp inn vss
binp sp vss v = v(cm, vss) + 0.5 * v(vid, vss)
binn sn vss v = v(cm, vss) - 0.5 * v(vid, vss)
rinp sp inp 1k
rinn sn inn 1k
.ends drive

* The common testbench around the macro: supply, reference from its own source
* (so vsup carries the macro alone), drive, macro and load. The deck drives vid.
.subckt harness vdd vss vid inp inn ibias out
vsup vdd vss {vdd}
vref_sup vrs vss {vdd}
vcm cm vss {vcm}
xref vrs vss ibias reference
xdrive cm vid inp inn vss drive
xdut vdd vss inp inn ibias out ninecornercomp
xload vdd vss out load
.ends harness
