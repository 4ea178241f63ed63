* bench fixtures: reference mirror and output load

* Every bench that includes the fixture gets a 1 TOhm shunt from each node to ground, 2 pA at
* most. At fs, -40 C, 2.2 V the weakly driven nodes of the bias-valid clamp (hold, hold_ok,
* supply_ok) left gmin and source stepping without an operating point; any one of them shunted
* so converges.
.options rshunt=1e12

* The chip's bias distribution in miniature: an ideal 10 uA that ramps with
* the supply (full from 1.5 V up), into a PMOS cascode diode, copied 1:1 into
* ibias by an identical cascode stack with real compliance.
* The cascode gates come from their own diode, 2.5 uA into 1/4, 0.59 V more V_SG than the
* mirror diode at fs, -40 C, 2.2 V (operating point), which leaves the mirror devices a V_SD of
* 0.41 V: so each stack needs one V_SG and little more. Two diodes in series needed 2.13 V
* there and left the ideal source 70 mV at 2.2 V, where Newton found no operating point.
.subckt reference vsup vss ibias
bref ga vss i = 10u * min(1, max(0, v(vsup, vss) / 1.5))
bcasc gb vss i = 2.5u * min(1, max(0, v(vsup, vss) / 1.5))
xdc gb gb vsup vsup sg13_hv_pmos w=1u l=4u ng=1
xda mida ga vsup vsup sg13_hv_pmos w=20u l=1u ng=2
xdb ga gb mida vsup sg13_hv_pmos w=20u l=1u ng=2
xma mid ga vsup vsup sg13_hv_pmos w=20u l=1u ng=2
xmb ibias gb mid vsup sg13_hv_pmos w=20u l=1u ng=2
cpin ibias vss 1p
* Capacitance on the stacks' nodes: without it a fast supply ramp ended on a too small timestep
* at ss, -40 C, 2.2 V (gb), and with 100 fF on mid at ff, -40 C, 3.6 V.
cga ga vss 100f
cgb gb vss 100f
cmida mida vss 1p
cmid mid vss 1p
.ends reference

* Trip-sweep input. A DC sweep moves the index source, and vid follows a piecewise-linear
* path of 13 breakpoints set by trip_sweeps.ngspice: coarse steps far from a trip point and fine
* ones across it, up and down in one sweep. At the defaults vid is the pattern alone.
.param sweep_x0=0 sweep_x1=1 sweep_x2=2 sweep_x3=3 sweep_x4=4 sweep_x5=5 sweep_x6=6 sweep_x7=7 sweep_x8=8 sweep_x9=9 sweep_x10=10 sweep_x11=11 sweep_x12=12
.param sweep_y0=0 sweep_y1=0 sweep_y2=0 sweep_y3=0 sweep_y4=0 sweep_y5=0 sweep_y6=0 sweep_y7=0 sweep_y8=0 sweep_y9=0 sweep_y10=0 sweep_y11=0 sweep_y12=0
.subckt sweep index vid pattern
bmap vid pattern v = pwl(v(index),
+ {sweep_x0}, {sweep_y0}, {sweep_x1}, {sweep_y1}, {sweep_x2}, {sweep_y2}, {sweep_x3}, {sweep_y3},
+ {sweep_x4}, {sweep_y4}, {sweep_x5}, {sweep_y5}, {sweep_x6}, {sweep_y6}, {sweep_x7}, {sweep_y7},
+ {sweep_x8}, {sweep_y8}, {sweep_x9}, {sweep_y9}, {sweep_x10}, {sweep_y10}, {sweep_x11}, {sweep_y11},
+ {sweep_x12}, {sweep_y12})
.ends sweep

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
* The controls sit at their default (en high, trim code zero) unless a deck sets en_level or
* trim_code.
.param en_level=1 trim_code=0
* A deck can step the code to trim_code_step at code_step_at and back at code_back_at, 2 ns each.
.param trim_code_step=0 code_step_at=1 code_back_at=2
.subckt harness vdd vss vid inp inn ibias out
vsup vdd vss {vdd}
vref_sup vrs vss {vdd}
vcm cm vss {vcm}
vcode code vss dc {trim_code} pwl(0 {trim_code} {code_step_at} {trim_code} {code_step_at + 2n} {trim_code_step}
+ {code_back_at} {trim_code_step} {code_back_at + 2n} {trim_code})
xref vrs vss ibias reference
xdrive cm vid inp inn vss drive
ben en vss v = {en_level} * v(vdd, vss)
xcode vdd vss code trim0 trim1 trim2 trim3 trim4 trim5 trimsign code
xdut vdd vss inp inn ibias out en trim0 trim1 trim2 trim3 trim4 trim5 trimsign ninecornercomp
xload vdd vss out load
.ends harness

* trim code to pin levels
* The code is a signed integer voltage on node code: its magnitude in binary on trim0 to trim5,
* its sign on trimsign (high for a negative code), each at the supply. The bits take the magnitude
* plus a half, since mag can settle a hair under its integer and floor would then give the code
* below. Each level reaches its pin through 1 kOhm and 1 pF, edges of about 2 ns, since a step
* straight from the decoder stopped a code-step transient on a too small timestep.
.subckt code vdd vss code trim0 trim1 trim2 trim3 trim4 trim5 trimsign
bmag mag vss v = min(63, floor(abs(v(code, vss)) + 0.5))
b0 level0 vss v = v(vdd, vss) * (floor((v(mag, vss) + 0.5) / 1) - 2 * floor((v(mag, vss) + 0.5) / 2))
b1 level1 vss v = v(vdd, vss) * (floor((v(mag, vss) + 0.5) / 2) - 2 * floor((v(mag, vss) + 0.5) / 4))
b2 level2 vss v = v(vdd, vss) * (floor((v(mag, vss) + 0.5) / 4) - 2 * floor((v(mag, vss) + 0.5) / 8))
b3 level3 vss v = v(vdd, vss) * (floor((v(mag, vss) + 0.5) / 8) - 2 * floor((v(mag, vss) + 0.5) / 16))
b4 level4 vss v = v(vdd, vss) * (floor((v(mag, vss) + 0.5) / 16) - 2 * floor((v(mag, vss) + 0.5) / 32))
b5 level5 vss v = v(vdd, vss) * (floor((v(mag, vss) + 0.5) / 32) - 2 * floor((v(mag, vss) + 0.5) / 64))
bsign levelsign vss v = v(vdd, vss) * (v(code, vss) < -0.5 ? 1 : 0)
r0 level0 trim0 1k
r1 level1 trim1 1k
r2 level2 trim2 1k
r3 level3 trim3 1k
r4 level4 trim4 1k
r5 level5 trim5 1k
rsign levelsign trimsign 1k
c0 trim0 vss 1p
c1 trim1 vss 1p
c2 trim2 vss 1p
c3 trim3 vss 1p
c4 trim4 vss 1p
c5 trim5 vss 1p
csign trimsign vss 1p
.ends code
