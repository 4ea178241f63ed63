.. Written by make model (python3 -m ninecornercomp.model_report); do not edit.

The model
=========

The model in ``ninecornercomp/model.py`` takes each of its parameters from a block simulation at
the corner where it is used, never from the whole comparator's figures. The model bench
(``ninecornercomp/model_bench.py``, the ``model`` bench of the sign-off configuration) runs the
blocks through the netlist that signoff hands it, so every drawn cell is the extracted one.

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
tt       delay_5mv_ns      34.87  36.41        ns    -4.2 %   model bench, whole comparator on the extracted cells
tt       delay_10mv_ns     27.78  28.51        ns    -2.6 %   model bench, whole comparator on the extracted cells
tt       delay_50mv_ns     16.46  16.64        ns    -1.1 %   model bench, whole comparator on the extracted cells
tt       hysteresis_mv     11.7   11.56        mV    +1.2 %   model bench, whole comparator on the extracted cells
tt       offset_sigma_mv   1.482  1.701        mV    -12.9 %  make mc has no point at this temperature; worst of 4 points (125 C, 0 V), 300 samples, schematic
tt       offset_yield_pct  95.7                %              model only, |offset| below 3 mV
tt       noise_uvrms       111.3  111.3        uV    +0.0 %   noise bench at the same point, extracted cells
ss_cold  delay_5mv_ns      31.47  32.54        ns    -3.3 %   model bench, whole comparator on the extracted cells
ss_cold  delay_10mv_ns     25.1   25.52        ns    -1.6 %   model bench, whole comparator on the extracted cells
ss_cold  delay_50mv_ns     15.15  15.22        ns    -0.4 %   model bench, whole comparator on the extracted cells
ss_cold  hysteresis_mv     9.85   9.95         mV    -1.0 %   model bench, whole comparator on the extracted cells
ss_cold  offset_sigma_mv   1.428  1.495        mV    -4.5 %   make mc at the same temperature, worse of 2 points (-40 C, 0 V), 300 samples, schematic
ss_cold  offset_yield_pct  96.44               %              model only, |offset| below 3 mV
ss_cold  noise_uvrms       88.66  88.66        uV    +0.0 %   noise bench at the same point, extracted cells
ff_hot   delay_5mv_ns      40.16  41.47        ns    -3.1 %   model bench, whole comparator on the extracted cells
ff_hot   delay_10mv_ns     31.94  32.59        ns    -2.0 %   model bench, whole comparator on the extracted cells
ff_hot   delay_50mv_ns     18.75  19           ns    -1.3 %   model bench, whole comparator on the extracted cells
ff_hot   hysteresis_mv     14.04  14.05        mV    -0.0 %   model bench, whole comparator on the extracted cells
ff_hot   offset_sigma_mv   1.562               mV             make mc has no point at this corner
ff_hot   offset_yield_pct  94.52               %              model only, |offset| below 3 mV
ff_hot   noise_uvrms       147    147          uV    -0.0 %   noise bench at the same point, extracted cells
=======  ================  =====  ===========  ====  =======  ================================================================================================

Fitted parameters
-----------------

===========================================  ====  ======  =======  ======
Parameter                                    Unit  tt      ss_cold  ff_hot
===========================================  ====  ======  =======  ======
input pair gm                                uS    74.31   86.69    60.26
fold sink gm                                 uS    137.5   147      120.5
diode load gm                                uS    22.56   24.72    19.9
gain to the diode nodes                            3.293   3.504    3.027
diode-node swing (tanh saturation)           mV    496.4   442.2    576.3
diode-node step lag                          ns    1.879   1.764    2.136
diode-node time constant, step               ns    4.123   3.893    4.645
diode-node time constant, -3 dB              ns    4.487   4.363    4.963
decision stage upper trip point              mV    19.25   17.25    21.25
decision stage lower trip point              mV    -19.25  -17.25   -21.25
regeneration t_0, rise                       ns    3.323   2.959    3.743
regeneration k at 10 mV drive, rise          ns    19.74   17.76    22.09
regeneration power p, rise                         0.47    0.49     0.48
regeneration t_0, fall                       ns    2.669   2.41     2.961
regeneration k at 10 mV drive, fall          ns    20.51   18.08    23.15
regeneration power p, fall                         0.46    0.49     0.46
hout 0 to vdd at 10 mV overdrive             ns    8.56    6.665    9.373
buffer delay, rise                           ns    1.129   1.715    1.207
buffer delay, fall                           ns    1.547   2.021    1.582
offset term, input pair                      mV    0.6708  0.6708   0.6708
offset term, fold sinks                      mV    0.8048  0.7372   0.8693
offset term, diode loads                     mV    0.527   0.4951   0.5733
offset term, decision pair                   mV    0.6111  0.5743   0.6648
offset term, decision diodes and cross pair  mV    0.6692  0.6855   0.6813
===========================================  ====  ======  =======  ======
