.. Written by make model (python3 -m ninecornercomp.model_report); do not edit.

The model
=========

The model in ``ninecornercomp/model.py`` takes each of its parameters from a block simulation at
the corner where it is used, never from the whole comparator's figures. The model bench
(``ninecornercomp/model_bench.py``, the ``model`` bench of the sign-off configuration) runs the
blocks through the netlist that signoff hands it, so every drawn cell is the extracted one.

* The preamp, with the trim cell at code zero and the hysteresis stage as load (clamp released),
  gives the diode nodes' transfer v(x) = V_s tanh(A x / V_s) from a DC sweep of the input, their
  step response (a lag and one time constant) from -150 to +20 mV, and the gm of the input pair,
  fold sinks (a 1 mV step in their gate line) and diode loads.
* The same three cells from their schematics give, at balance, each noise pair's gate and source
  transconductance and drain current (operating-point probes).
* The decision stage, driven at its own inputs by ideal sources around the diode nodes' balanced
  common mode, gives its trip points (DC sweeps each way) and the gm of its devices just below
  the upper trip point. The hysteresis is the decision stage's band referred through v(x).
* The same decision stage, driven by the single-pole diode-node waveform of the comparator
  bench's input pattern at six overdrives, gives the time from the crossing of its trip point to
  hout at vdd/2, fitted as t_0 + k (drive / 1 V)^-p against the drive past the trip point.
* The buffer, driven from a ramp at the push-pull's slew into the specified load, gives the rest.
* The trim cell on the preamp gives the trip-point shift of every code at -40, 27 and 125 C.

The delay of an edge is the diode nodes' crossing time, lag + tau ln((v_f - v_0) / (v_f - v_T)),
plus the regeneration time at the drive v_f - v_T, plus the buffer, for a step from 100 mV beyond
the opposite trip point to the overdrive past this one, the worse of the two edges. The offset is
the root sum of each device pair's Pelgrom term, sqrt(2) A_VT / sqrt(W L) times the pair's gm,
divided by the transconductance in front of it (A_VT from ``design/sizing.toml``, sizes from the
cells), and the yield is erf(k / sqrt(2)) with k = 3 mV / sigma.

Noise
-----

The input noise is an equation. Each pair in the signal path adds the drain-current noise of its
two devices, referred to the input through its gm over the input pair's gm::

    S_in(f) = sum of 2 (4 k T gamma g_ms / g_m,in^2 + K_F / (W L f) (g_m / g_m,in)^2) + 4 k T R_s

The pairs are the input pair, the fold sinks, the diode loads and the trim pair, whose drains sit
on the fold nodes. The source transconductance g_ms = g_m + g_mb carries the body effect, and
gamma = (1/2 + 2 q / 3) / (1 + q) comes from the charge-sheet model, with q = I_D / (g_ms U_T) - 1
the inversion charge at the source, so gamma runs from 1/2 in weak inversion to 2/3 in strong
inversion. R_s is the 2 kOhm of the benches' input drive. The flicker coefficient
K_F = 4.0e-10 V^2 um^2 is one value for both device types. It was fitted once to the noise bench
at tt (3.3 V, 27 C, 0.4 V common mode, schematic), from its density at 1 kHz less the equation's
thermal part, and is held at every other corner. The integral over the noise row's band, 1 kHz to
10 MHz, is closed: the white density times the bandwidth plus the flicker part times ln(10^4).
The cascodes are left out, since the sinks' output resistance degenerates them, and so are the
tails and bias lines, whose noise reaches both sides alike. The model bench also runs the noise
bench's deck on the same netlist, and the table below gives the error as it falls.

Trim
----

For each code the model bench finds the input at which code zero's differential output current
equals the code's at zero input, so the trip points move by the opposite of that input. The step
is the shift from -63 to +63 over 126 codes and the range is 63 steps each way. The fixture's code
subcircuit floors a node voltage that can settle a hair below its integer, and then sets the bits
of the next code down (code -32 at ss_cold and 27 C). The model bench decodes from half a count
above the integer instead, and checks every point's bits against its code.

The residual offset after one trim at 27 C comes from the make mc record: each sample's offset at
125 C against its offset at -40 C, at the corner's supply and both common-mode ends, fitted as a
ratio R through the origin plus a spread. With the offset linear in temperature, its proportional
part at T is offset(27) r(T), with r(T) = 1 + a (T - 27) and a = (R - 1) / (98 + 67 R), and the
spread grows from 27 C to each end with the distance. The code found at 27 C cancels offset(27)
to within half a step, and the step then drifts by s(T) = step(T) / step(27)::

    sigma_res(T)^2 = sigma_27^2 (r(T) - s(T))^2 + spread(T)^2 + s(T)^2 step^2 / 12

The model gives the worse common mode at each end. The record predates the trim pair, so it lacks
the trim pair's own mismatch, and it holds each sample at the corner's own supply. The residual
bench trims at 27 C and 3.3 V and measures at 2.2 and 3.6 V, so its figures also carry the
offset's supply drift, which the model leaves out.

Against the transistors
-----------------------

Made by ``signoff sim signoff/ninecornercomp.toml model --corner tt,ss_cold,ff_hot --schematic -j 2``, the model bench at each corner's own supply, temperature and
0.4 V common mode. The error column is the model's against the transistors. The locked
row holds the 10 mV delay error to 15 %.

=======  ================  =====  ===========  ====  =======  ================================================================================================
Corner   Figure            Model  Transistors  Unit  Error    Transistors from
=======  ================  =====  ===========  ====  =======  ================================================================================================
tt       delay_5mv_ns      29.85  33.93        ns    -12.0 %  model bench, whole comparator, schematic
tt       delay_10mv_ns     23.78  25.89        ns    -8.2 %   model bench, whole comparator, schematic
tt       delay_50mv_ns     13.66  14.15        ns    -3.5 %   model bench, whole comparator, schematic
tt       hysteresis_mv     10.68  10.61        mV    +0.7 %   model bench, whole comparator, schematic
tt       offset_sigma_mv   1.433  1.701        mV    -15.7 %  make mc has no point at this temperature; worst of 4 points (125 C, 0 V), 300 samples, schematic
tt       offset_yield_pct  96.37               %              model only, |offset| below 3 mV
tt       noise_uvrms       112.7  114.6        uV    -1.7 %   model bench, the noise bench's deck, schematic
ss_cold  delay_5mv_ns      27.15  30.59        ns    -11.2 %  model bench, whole comparator, schematic
ss_cold  delay_10mv_ns     21.68  23.31        ns    -7.0 %   model bench, whole comparator, schematic
ss_cold  delay_50mv_ns     12.67  13.03        ns    -2.7 %   model bench, whole comparator, schematic
ss_cold  hysteresis_mv     8.973  8.97         mV    +0.0 %   model bench, whole comparator, schematic
ss_cold  offset_sigma_mv   1.378  1.495        mV    -7.8 %   make mc at the same temperature, worse of 2 points (-40 C, 0 V), 300 samples, schematic
ss_cold  offset_yield_pct  97.06               %              model only, |offset| below 3 mV
ss_cold  noise_uvrms       90.38  91.43        uV    -1.1 %   model bench, the noise bench's deck, schematic
ff_hot   delay_5mv_ns      34.72  38.99        ns    -11.0 %  model bench, whole comparator, schematic
ff_hot   delay_10mv_ns     27.57  29.83        ns    -7.6 %   model bench, whole comparator, schematic
ff_hot   delay_50mv_ns     15.63  16.26        ns    -3.9 %   model bench, whole comparator, schematic
ff_hot   hysteresis_mv     12.88  12.79        mV    +0.7 %   model bench, whole comparator, schematic
ff_hot   offset_sigma_mv   1.512               mV             make mc has no point at this corner
ff_hot   offset_yield_pct  95.28               %              model only, |offset| below 3 mV
ff_hot   noise_uvrms       147.7  151.2        uV    -2.3 %   model bench, the noise bench's deck, schematic
=======  ================  =====  ===========  ====  =======  ================================================================================================

Trim and residual offset
------------------------

Made by ``signoff sim signoff/ninecornercomp.toml model --corner tt,ss_cold,ff_hot --schematic -j 2``. The residual bench's samples come from ``signoff sim signoff/ninecornercomp.toml residual --corner tt --samples 30 --schematic -j 2``.
A sigma over N samples is uncertain by about 1 / sqrt(2 (N - 1)), 13 % for 30 samples.

=======  ================  =======  ===========  ====  =======  ========================================================================================
Corner   Figure            Model    Transistors  Unit  Error    Transistors from
=======  ================  =======  ===========  ====  =======  ========================================================================================
tt       trim_step_mv      0.1954                mV             model only, trim cell on the preamp at 27 C, schematic
tt       trim_range_mv     12.31                 mV             model only, trim cell on the preamp at 27 C, schematic
tt       residual_cold_mv  0.09398  0.09846      mV    -4.5 %   residual bench, sigma of 29 samples, worse supply end, schematic, 1 failed (tt_sample_3)
tt       residual_hot_mv   0.1285   0.1076       mV    +19.3 %  residual bench, sigma of 29 samples, worse supply end, schematic, 1 failed (tt_sample_3)
ss_cold  trim_step_mv      0.2139                mV             model only, trim cell on the preamp at 27 C, schematic
ss_cold  trim_range_mv     13.48                 mV             model only, trim cell on the preamp at 27 C, schematic
ss_cold  residual_cold_mv  0.09729               mV             the residual bench has no samples at this corner
ss_cold  residual_hot_mv   0.1314                mV             the residual bench has no samples at this corner
ff_hot   trim_step_mv      0.1761                mV             model only, trim cell on the preamp at 27 C, schematic
ff_hot   trim_range_mv     11.09                 mV             model only, trim cell on the preamp at 27 C, schematic
ff_hot   residual_cold_mv  0.09383               mV             the residual bench has no samples at this corner
ff_hot   residual_hot_mv   0.1306                mV             the residual bench has no samples at this corner
=======  ================  =======  ===========  ====  =======  ========================================================================================

Fitted parameters
-----------------

===========================================  ====  ======  =======  ======
Parameter                                    Unit  tt      ss_cold  ff_hot
===========================================  ====  ======  =======  ======
input pair gm                                uS    74.27   86.64    60.23
fold sink gm                                 uS    137.5   146.9    120.5
diode load gm                                uS    20.59   22.52    18.24
gain to the diode nodes                            3.606   3.846    3.301
diode-node swing (tanh saturation)           mV    576.2   519.1    662.9
diode-node step lag                          ns    1.185   1.128    1.339
diode-node time constant, step               ns    4.346   4.093    4.905
diode-node time constant, -3 dB              ns    5.193   5.241    4.666
decision stage upper trip point              mV    19.25   17.25    21.25
decision stage lower trip point              mV    -19.25  -17.25   -21.25
regeneration t_0, rise                       ns    2.276   2.123    2.889
regeneration k at 10 mV drive, rise          ns    15.8    14.14    17.85
regeneration power p, rise                         0.44    0.46     0.47
regeneration t_0, fall                       ns    1.614   1.565    1.907
regeneration k at 10 mV drive, fall          ns    16.41   14.41    18.86
regeneration power p, fall                         0.43    0.46     0.44
hout 0 to vdd at 10 mV overdrive             ns    6.056   4.639    6.706
buffer delay, rise                           ns    0.8544  1.27     0.9218
buffer delay, fall                           ns    1.159   1.465    1.205
offset term, input pair                      mV    0.6708  0.6708   0.6708
offset term, fold sinks                      mV    0.8052  0.737    0.8698
offset term, diode loads                     mV    0.4812  0.4512   0.5257
offset term, decision pair                   mV    0.558   0.5232   0.6096
offset term, decision diodes and cross pair  mV    0.6111  0.6245   0.6249
offset term, trim pair                       mV    0.1979  0.1938   0.2029
trim pair gm                                 uS    12.71   14.53    10.57
noise term, input pair                       uV    62.1    51.13    79.47
noise term, fold sinks                       uV    81.26   63.79    108.3
noise term, diode loads                      uV    34.97   27.88    46.55
noise term, trim pair                        uV    26.17   21.24    33.95
noise term, 2 kOhm source                    uV    18.21   16.05    20.97
trim step at -40 C                           mV    0.1845  0.2022   0.166
trim step at 125 C                           mV    0.2108  0.2302   0.1903
smallest single step, any temperature        mV    0.1679  0.1793   0.1529
largest single step, any temperature         mV    0.2626  0.3215   0.2346
ladder unit at the trim pair's gates         mV    1.176   1.259    1.107
ladder unit times trim gm over input gm      mV    0.2004  0.21     0.1933
offset at 125 C over offset at -40 C               1.139   1.127    1.16
offset spread about that ratio               mV    0.2013  0.2003   0.2111
offset sigma at 27 C, inferred               mV    1.569   1.575    1.568
===========================================  ====  ======  =======  ======
