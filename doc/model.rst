.. Written by make model (python3 -m ninecornercomp.model_report); do not edit.

The model
=========

The model in ``ninecornercomp/model.py`` takes each of its parameters from a block simulation at
the corner where it is used, never from the whole comparator's figures. The model bench
(``ninecornercomp/model_bench.py``, the ``model`` bench of the sign-off configuration) runs the
blocks through the netlist that signoff hands it, so the bias and preamp are the extracted ones.

* The preamp with the hysteresis stage as load gives the diode nodes' transfer
  v(x) = V_s tanh(A x / V_s) from a DC sweep of the input, their step response (a lag and one
  time constant) from -150 to +20 mV, the input noise from ``.noise`` over 1 kHz to 10 MHz, and
  the gm of the input pair, fold sinks (a 1 mV step in their gate line) and diode loads.
* The decision stage, driven at its own inputs by ideal sources around the diode nodes' balanced
  common mode, gives its trip points (DC sweeps each way) and the gm of its devices just below
  the upper trip point. The hysteresis is the decision stage's band referred through v(x).
* The same decision stage, driven by the single-pole diode-node waveform of the comparator
  bench's input pattern at six overdrives, gives the time from the crossing of its trip point to
  hout at vdd/2, fitted as t_0 + k (drive / 1 V)^-p against the drive past the trip point.
* The buffer, driven from a ramp at the push-pull's slew into the specified load, gives the rest.

The delay of an edge is the diode nodes' crossing time, lag + tau ln((v_f - v_0) / (v_f - v_T)),
plus the regeneration time at the drive v_f - v_T, plus the buffer, for a step from 100 mV beyond
the opposite trip point to the overdrive past this one, the worse of the two edges. The offset is
the root sum of each device pair's Pelgrom term, sqrt(2) A_VT / sqrt(W L) times the pair's gm,
divided by the transconductance in front of it (A_VT from ``design/sizing.toml``, sizes from the
cells), and the yield is erf(k / sqrt(2)) with k = 3 mV / sigma. The model's noise and the noise
bench's are the same ``.noise`` analysis of the same preamp and load, so they agree by
construction; the noise row shows only that the two decks are alike.

Against the transistors
-----------------------

Made by ``make model`` (the model bench at each corner's own supply, temperature and
0.4 V common mode, then the noise bench at the same points). The error column is the
model's against the transistors. The locked row holds the 10 mV delay error to 15 %.

=======  ================  =====  ===========  ====  =======  ================================================================================================
Corner   Figure            Model  Transistors  Unit  Error    Transistors from
=======  ================  =====  ===========  ====  =======  ================================================================================================
tt       delay_5mv_ns      47.4   52.1         ns    -9.0 %   model bench, whole comparator on the extracted core
tt       delay_10mv_ns     36.4   38.57        ns    -5.6 %   model bench, whole comparator on the extracted core
tt       delay_50mv_ns     20.61  20.92        ns    -1.5 %   model bench, whole comparator on the extracted core
tt       hysteresis_mv     11.34  11.39        mV    -0.4 %   model bench, whole comparator on the extracted core
tt       offset_sigma_mv   1.634  1.822        mV    -10.3 %  make mc has no point at this temperature; worst of 4 points (125 C, 0 V), 300 samples, schematic
tt       offset_yield_pct  93.37               %              model only, |offset| below 3 mV
tt       noise_uvrms       135.6  135.6        uV    +0.0 %   noise bench at the same point, extracted core
ss_cold  delay_5mv_ns      42.63  46.62        ns    -8.6 %   model bench, whole comparator on the extracted core
ss_cold  delay_10mv_ns     32.89  34.61        ns    -5.0 %   model bench, whole comparator on the extracted core
ss_cold  delay_50mv_ns     18.93  19.08        ns    -0.8 %   model bench, whole comparator on the extracted core
ss_cold  hysteresis_mv     9.705  9.77         mV    -0.7 %   model bench, whole comparator on the extracted core
ss_cold  offset_sigma_mv   1.566  1.667        mV    -6.1 %   make mc at the same temperature, worse of 2 points (-40 C, 0.8 V), 300 samples, schematic
ss_cold  offset_yield_pct  94.46               %              model only, |offset| below 3 mV
ss_cold  noise_uvrms       108.9  108.9        uV    +0.0 %   noise bench at the same point, extracted core
ff_hot   delay_5mv_ns      55.38  60.34        ns    -8.2 %   model bench, whole comparator on the extracted core
ff_hot   delay_10mv_ns     42.64  44.99        ns    -5.2 %   model bench, whole comparator on the extracted core
ff_hot   delay_50mv_ns     23.81  24.05        ns    -1.0 %   model bench, whole comparator on the extracted core
ff_hot   hysteresis_mv     13.78  13.79        mV    -0.0 %   model bench, whole comparator on the extracted core
ff_hot   offset_sigma_mv   1.721  1.934        mV    -11.0 %  make mc at the same temperature, worse of 2 points (125 C, 0 V), 300 samples, schematic
ff_hot   offset_yield_pct  91.87               %              model only, |offset| below 3 mV
ff_hot   noise_uvrms       176.9  176.9        uV    -0.0 %   noise bench at the same point, extracted core
=======  ================  =====  ===========  ====  =======  ================================================================================================

Fitted parameters
-----------------

===========================================  ====  ======  =======  ======
Parameter                                    Unit  tt      ss_cold  ff_hot
===========================================  ====  ======  =======  ======
input pair gm                                uS    58.69   67.55    48.39
fold sink gm                                 uS    137.5   147      120.5
diode load gm                                uS    22.56   24.73    19.9
gain to the diode nodes                            2.601   2.731    2.431
diode-node swing (tanh saturation)           mV    529.1   466.5    620.4
diode-node step lag                          ns    3.275   3.058    3.715
diode-node time constant, step               ns    5.133   4.832    5.805
diode-node time constant, -3 dB              ns    5.167   4.229    5.579
decision stage upper trip point              mV    14.75   13.25    16.75
decision stage lower trip point              mV    -14.75  -13.25   -16.75
regeneration t_0, rise                       ns    4.776   4.229    4.991
regeneration k at 10 mV drive, rise          ns    26.38   23.26    30.73
regeneration power p, rise                         0.6     0.61     0.58
regeneration t_0, fall                       ns    3.798   3.155    3.828
regeneration k at 10 mV drive, fall          ns    27.04   23.89    31.52
regeneration power p, fall                         0.58    0.59     0.55
hout 0 to vdd at 10 mV overdrive             ns    6.886   4.923    8.258
buffer delay, rise                           ns    0.9774  1.446    1.057
buffer delay, fall                           ns    1.321   1.667    1.402
offset term, input pair                      mV    0.4743  0.4743   0.4743
offset term, fold sinks                      mV    1.019   0.9461   1.083
offset term, diode loads                     mV    0.6672  0.6354   0.714
offset term, decision pair                   mV    0.7737  0.7368   0.8278
offset term, decision diodes and cross pair  mV    0.6017  0.6213   0.6075
===========================================  ====  ======  =======  ======
