function: power-up with the reference on time, late and absent and with en low, then crossings at 50, 10 and 5 mV overdrive
.include fixture.spice
.include ../cells/ninecornercomp.spice

.param step_upper=0.005 step_lower=-0.005 band_mid=0 ref_on=0 shift=0 ramp=10u level=1u
* Both supplies start at sup_start: the full supply during the trip sweeps, since a sweep point
* that ngspice solves again by a transient operating point takes the sources' values at t = 0
* (at fs, -40 C, 2.2 V that put vdd at 0 V and the trip points at the sweep's end), then 0 V
* for the power-up transients.
.param sup_start={vdd}

* The supply ramps over 10 us (100 ns in the fast case) with the input held low. The reference
* has its own supply, which ramps ref_on later: 12 us for a late reference, 1 s for none.
* The input pattern starts shift later, so a late reference has settled before it, and each of
* its levels holds for level, 1 us, twenty times the slowest delay.
* The levels of function_checks.txt follow this pattern.
vsup vdd 0 dc {vdd} pwl(0 {sup_start} {ramp} {vdd})
vref_sup vrs 0 dc {vdd} pwl(0 {sup_start} {ref_on+1n} {sup_start} {ref_on+ramp} {vdd})
vcm cm 0 {vcm}
xref vrs 0 ibias reference
xdrive cm vid inp inn 0 drive
vcode code 0 {trim_code}
xcode vdd 0 code trim0 trim1 trim2 trim3 trim4 trim5 trimsign code
* en starts at en_start, goes high at en_on and low at en_off, with 10 ns edges
.param en_start=1 en_on=1n en_off=1
ben en 0 v = v(vdd) * v(enable)
venable enable 0 dc {en_start} pwl(0 {en_start} {en_on} {en_start} {en_on + 10n} 1 {en_off} 1 {en_off + 10n} 0)
xdut vdd 0 inp inn ibias out en trim0 trim1 trim2 trim3 trim4 trim5 trimsign ninecornercomp
xload vdd 0 out load

* DC sweeps move vsweep through the sweep subcircuit; the pattern is in vstep, which starts
* from 0 at t = 0
vsweep index 0 dc 0
xsweep index vid vpattern sweep
vstep vpattern 0 dc 0 pwl(0 0 1n -0.1 {shift+15u} -0.1
+ {shift+15.001u} {step_upper+0.05} {shift+15u+1*level} {step_upper+0.05} {shift+15.001u+1*level} {step_lower-0.05} {shift+15u+2*level} {step_lower-0.05}
+ {shift+15.001u+2*level} {step_upper+0.01} {shift+15u+3*level} {step_upper+0.01} {shift+15.001u+3*level} {step_lower-0.01} {shift+15u+4*level} {step_lower-0.01}
+ {shift+15.001u+4*level} {step_upper+0.005} {shift+15u+5*level} {step_upper+0.005} {shift+15.001u+5*level} {step_lower-0.005} {shift+15u+6*level} {step_lower-0.005}
+ {shift+15.001u+6*level} {band_mid} {shift+15u+7*level} {band_mid} {shift+15.001u+7*level} {step_upper+0.01} {shift+15u+8*level} {step_upper+0.01}
+ {shift+15.001u+8*level} {band_mid} {shift+15u+9*level} {band_mid})

* A sweep point that Newton does not solve in itl2 steps is solved again from scratch, which
* inside the band may land on the other branch, and at the trip point's jump can fail every
* fallback: with 100 steps one mismatch sample in 30 did at tt and at ff, -40 C, 3.6 V, and with
* 200 a function run at tt, 0.8 V, whose Newton needed more than 200 steps to follow a jump.
* itl2 also bounds each gmin step of a solve from scratch. The benches keep 1000 steps, slower
* (that run's sweeps took 21.6 s, against 15.2 s with 500) but with no run lost at the present
* fine steps.
.options method=gear reltol=1e-4 itl1=1000 itl2=1000
* the trip sweeps' operating-point aid (see benches/make_sweep_aid.py)
.include sweep_aid_top.spice
.save v(inp) v(inn) v(out) v(vdd) v(index) v(xdut.hold)

.control
set wr_singlescale
set wr_vecnames

* trip points at the final supply
source $ROOT/benches/sweep_aid_top.ngspice
source $ROOT/benches/trip_sweeps.ngspice
let upper = $upper
let lower = $lower
let mid = (upper + lower) / 2
set upper = "$&upper"
set lower = "$&lower"
set mid = "$&mid"
alterparam step_upper = $upper
alterparam step_lower = $lower
alterparam band_mid = $mid

* normal, late and absent reference, fast supply ramp and en low at power-up, each from 0 V
alterparam sup_start = 0
foreach index 0 1 2 3 4
  let index = $index
  if index = 0
    set case = normal
    alterparam ref_on = 0
    alterparam shift = 0
  end
  if index = 1
    set case = late
    alterparam ref_on = 12u
    alterparam shift = 20u
  end
  if index = 2
    set case = none
    alterparam ref_on = 1
    alterparam shift = 0
  end
  if index = 3
    set case = fast
    alterparam ref_on = 0
    alterparam ramp = 100n
  end
  * en low through power-up and high at 12 us, the pattern 5 us later, and en low again half way
  * through the second 10 mV step above the band, with out high
  if index = 4
    set case = enable
    alterparam ramp = 10u
    alterparam shift = 5u
    alterparam en_start = 0
    alterparam en_on = 12u
    alterparam en_off = 27.5u
  end
  reset
  let stop = 24e-6 + 20e-6 * (index = 1) + 5e-6 * (index = 4)
  * In the fast ramp the step is held to 5 ns, half the default: at 10 ns it ended on a too small
  * timestep at node inp just after the ramp at tt, ff and sf, -40 C, 2.2 V and ff, 27 C, 2.9 V.
  let tmax = 10e-9 - 5e-9 * (index = 3)
  tran 10n $&stop 0 $&tmax
  let out = v(out)
  let vdd = v(vdd)
  let hold = v(xdut.hold)
  wrdata function_{$case}.txt out vdd hold
end
rusage totalcputime
.endc
.end
