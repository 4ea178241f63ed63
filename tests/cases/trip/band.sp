band: a bistable with a known hysteresis band for the trip sweeps
.include $ROOT/benches/fixture.spice

* x = tanh(gain (vid - offset) + feedback x) folds at x = +/-sqrt(1 - 1/feedback), so with
* feedback 2 the trip points sit at offset +/-(sqrt(2) - atanh(1/sqrt(2))) / gain,
* offset +/-6.000 mV at a gain of 88.80666/V.
.param gain=88.80666 feedback=2 offset=0

vsup vdd 0 1
vsweep index 0 dc 0
xsweep index vid 0 sweep
binp inp 0 v = v(vid) / 2
binn inn 0 v = -v(vid) / 2
bstate drive 0 v = tanh({gain} * (v(vid) - {offset}) + {feedback} * v(state))
rstate drive state 1k
bout out 0 v = 0.5 * (1 + v(state))

.control
set wr_singlescale
set wr_vecnames
source $ROOT/benches/trip_sweeps.ngspice
echo "trip points $upper $lower"
.endc
.end
