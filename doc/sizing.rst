Hand sizing
===========

The hand sizing in ``ninecornercomp/sizing.py`` works from the square law, a moderate-inversion
gm (I / gm = n U_T + V_ov / 2), the triode equation of High-Swing Bias 4 (EECS 240 Analog
Integrated Circuits, Lecture 7: Current Sources) and Pelgrom's law. Its input,
``design/sizing.toml``, holds every size and current as drawn in the cells, with W summed over
the fingers and L over the series units of a stack. The unit tests hold each entry equal to the
netlists, so a change to a cell must be carried into the file or the tests fail.

The cells fix M7 and M6 of each polarity, and their ratio m. These were settled on the margins
testbench, so the file's targets (reference overdrive and margin, one pair a polarity) are the
ones that bring the square law back onto the drawn devices. The report prints the drawn value
beside each of these figures, read from the bias cell's netlist.

What make sizing prints
-----------------------

The figures are from the hand equations only. Nothing here was simulated.

.. code-block:: text

   $ make sizing
   build/venv/bin/python -m ninecornercomp.sizing design/sizing.toml
   unit_pmos_source_wl = 5
   unit_pmos_source_vov_v = 0.1387
   unit_pmos_cascode_wl = 10
   unit_pmos_cascode_vov_v = 0.09806
   unit_nmos_sink_wl = 1.2
   unit_nmos_sink_vov_v = 0.1409
   unit_nmos_cascode_wl = 4
   unit_nmos_cascode_vov_v = 0.07715
   unit_nmos_sink_wl_for_target = 1.215
   n_m7_wl = 0.04016  drawn 0.04
   n_m7_vgs_v = 1.38
   n_m = 0.7204  drawn 0.72
   n_m6_wl = 0.05574  drawn 0.05556
   n_vds6_v = 0.3629
   n_vds6_margin_v = 0.222
   p_m7_wl = 0.2501  drawn 0.25
   p_m7_vgs_v = 1.24
   p_m = 0.8749  drawn 0.875
   p_m6_wl = 0.2859  drawn 0.2857
   p_vds6_v = 0.4007
   p_vds6_margin_v = 0.262
   alpha = 1.4
   pair_gm_us = 60.22
   sink_gm_us = 143.6
   load_gm_us = 23.99
   decision_gm_us = 79.75
   diode_gm_us = 24.32
   cross_gm_us = 34.05
   preamp_gain = 2.51
   offset_pair_mv = 0.6708
   offset_sink_mv = 1.037
   offset_load_mv = 0.6916
   offset_decision_mv = 0.8018
   offset_decision_load_mv = 1.203
   offset_sigma_mv = 2.023
   offset_yield_pct = 86.19
   hysteresis_mv = 24.98

Against the cells
-----------------

With a reference overdrive of 0.77 V and a margin of 0.222 V (NMOS), and 0.62 V and 0.262 V
(PMOS), the hand figures land within 0.5 % of the drawn devices.

=========  ===========  ==================================================
Figure     Hand         Drawn in the bias cell
=========  ===========  ==================================================
M7n W/L    1/24.9       1/25, ten series units of 1/2.5 um
M6n W/L    1/17.9       1/18, two series units of 1/9 um
m (NMOS)   0.720        0.72
M7p W/L    1/4.0        1/4
M6p W/L    1/3.5        1/3.5
m (PMOS)   0.875        0.875
=========  ===========  ==================================================

Every other size and current in the report is the drawn one. These include the input pair
(60/1.5 um, W/L 40), the 15 uA fold sinks (twelve 7.2/6 um units), the diode loads (4.2/3.2 um),
the decision pair (20/0.5 um) on its 15 uA tail and alpha = 7/5 from the decision diode (five
fingers of 0.4/1.2 um) and the cross-coupled device (seven).

Against the measured figures
----------------------------

The measured figures come from four runs, all on the schematic:

* the ``make margins`` record, the margins testbench at tt, ss_cold and ff_hot at the ends of
  supply, temperature and common mode
* the ``make corners`` record written by ``corners/run.py -j 5``, every testbench at the five
  process corners with no mismatch
* the ``make mc`` record, 300 mismatch samples at each of three points
* one operating point of the bias cell on its own (ngspice, tt models, 2.9 V, 27 C, an ideal
  10 uA into ``ibias``), run once for this comparison and not part of any make target

The margin of M6 is measured on the replica unit below the cascode replica (``rep_sink``,
``rep_source``), whose V_DS equals V_DS6 to within 3 mV in the operating point.

==================================  =========  ===================================  ===============
Figure                              Hand       Measured                             Run
==================================  =========  ===================================  ===============
V_DS6n above the sink unit's        222 mV     128 to 142 mV at tt, 120 to 152 mV   make margins
V_Dsat                                         over all three corners
V_DS6n above the sink unit's        222 mV     126 mV (288 mV less 162 mV)          operating point
V_Dsat, tt, 27 C
V_SD6p above the source unit's      262 mV     107 to 134 mV at tt, 104 to 137 mV   make margins
V_Dsat                                         over all three corners
V_SD6p above the source unit's      262 mV     119 mV (257 mV less 138 mV)          operating point
V_Dsat, tt, 27 C
V_GS of M7n                         1.38 V     1.30 V                               operating point
V_SG of M7p                         1.24 V     1.23 V                               operating point
Hysteresis at the pins, tt          23.5 mV    9.3 mV at -40 C, 11.39 mV at 2.9 V   make corners
                                               and 27 C, 14.3 to 14.5 mV at 125 C
Offset sigma                        2.20 mV    1.67 to 1.93 mV at ss_cold and       make mc
                                               ff_hot
Preamp gain (Gm / g_diode)          2.02       2.60 at tt, preamp block, extracted  make model
==================================  =========  ===================================  ===============

Where the hand figures are off
------------------------------

**M6 margin.** The targets that land on the drawn m imply about 0.1 V more margin than the
testbench measures. The square law lets M7 saturate at V_DS = V_ov, but in the kit's model it
saturates near V_ov / n (M7p in the operating point has V_ov 0.54 V and V_Dsat 0.38 V), and the
triode drop scales with that saturation voltage. In the same run M7p's threshold is 0.69 V
against the 0.62 V fitted at W/L 10/2, and the reference branches carry 1.0 uA (NMOS) and
1.21 uA (PMOS) instead of 1.25 uA.

**Hysteresis.** The hand figure is about twice the bench's because the interpolated gm of the
decision pair (80 uS at W/L 40 and 7.5 uA) falls well short of its weak-inversion gm,
I / (n U_T) = 221 uS. With that weak-inversion gm the same equation gives
4 n U_T (alpha - 1) / (alpha + 1) = 22.7 mV at the pair and 9.0 mV at the pins, so the bench
figure of 11.56 mV at 27 C lies between the two bounds. The hand figure also holds n U_T at its
27 C value, while the bench's hysteresis grows with temperature.

**Preamp gain.** The gain is the ratio of two interpolated gm values. The interpolation
understates the pair's gm near weak inversion, and the diode load runs at a square-law overdrive
of 0.77 V, where mobility reduction likely lowers its gm, so the hand ratio of 2.5 is expected
to be low. The model's preamp block gives 3.29 at tt (extracted cells, ``make model``).

**Offset.** The hand sigma of 2.0 mV is 18 to 38 % above the 300-sample figures (1.47 to
1.72 mV, ``make mc``). The decision-stage terms (0.8 and 1.2 mV) are divided by the hand gain and
the decision pair's gm, and both are low for the reasons above.

Against the model
-----------------

The model takes its gm values, gain and trip points from block simulations (``make model``,
all four cells extracted, tt at 3.3 V and 27 C, recorded in ``doc/model.rst``), and they show
where the hand equations go wrong.

========================================  ========  ======
Figure at tt                              Hand      Model
========================================  ========  ======
input pair gm                             60.2 uS   74.3 uS
fold sink gm                              143.6 uS  137.5 uS
diode load gm                             24.0 uS   22.6 uS
preamp gain to the diode nodes            2.51      3.29
decision band at its own input            62.7 mV   38.5 mV
hysteresis at the pins                    25.0 mV   11.7 mV
offset, fold sinks                        1.04 mV   0.80 mV
offset, decision pair                     0.80 mV   0.61 mV
offset, decision diodes and cross pair    1.20 mV   0.67 mV
offset sigma                              2.02 mV   1.48 mV
========================================  ========  ======

The hand figures understate the input pair's gm by a fifth, so the gain and every term divided by
it come out low. The larger error is in the decision stage. Its band at its own input is 38.5 mV
in the block simulation against the 62.7 mV that the hand equation implies, which is what makes
the hand hysteresis twice the measured one. The comparator bench gives 11.56 mV at the same
point, within 1.2 % of the model.
