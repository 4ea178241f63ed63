.. Written by make speed (corners/speed.py -j 3) from design/speed.toml; do not edit.

Delay against offset over the sizings tried
===========================================

The decision path was resized for speed (DR22 of the design review findings), and each sizing
tried on the way is kept in ``design/speed.toml`` as the devices it changes. Each is simulated as a
resized copy of the cells. The 10 mV delay is the worse edge in the overload testbench at
ss_cold, 125 C, 2.2 V and 0 V common mode, the slowest point of the delay row, once from 100 mV
outside the band and once from a settled 0.5 V overload. The offset sigma and the samples' band
(least and largest hysteresis) come from the trip testbench over 30 fixed-seed mismatch
samples at tt, 3.3 V, 27 C and 0.4 V. Every copy has the same devices in the same order, so a
sample draws the same random numbers in every sizing. The nominal band is the least and
largest hysteresis without mismatch at ff_hot and ss_cold, -40 and 125 C, 2.2 and 3.6 V and
0.8 V. The model is fitted at tt, 3.3 V and 27 C. Its offset sigma is the root sum of each
device pair's Pelgrom term over the gain in front of it, and its 10 mV delay, at tt, stands
beside the transistors' own delay at tt from the same testbench, not beside the slowest point.

Every figure here is from make speed on the schematic: ``corners/speed.py -j 3``. Its 40 runs of one core each took 82 minutes in all, 27 minutes 3 at a time. The records were written again from its build folder by ``corners/speed.py --summarise``.
The schematic carries no wiring inside the hysteresis cell, which the drawn cell adds
(``doc/extract.txt``), so these delays are those of the sizings alone.

From ``first_cut`` to ``chosen`` the 10 mV delay went from 42.2 to 30.5 ns, and from 48.9 to 33.9 ns after overload, while the offset sigma of the 30 samples went from 1.46 to 1.48 mV and the model's from 1.68 to 1.48 mV.

.. image:: speed.png
   :alt: 10 mV delay against offset sigma for each sizing

Sizings
-------

=====================  ===================================================================================================================
Sizing                 Change
=====================  ===================================================================================================================
first_cut              the design before the speed change: pair 60/3, decision pair 20/0.5, decision loads at L = 1.8 um, alpha 4/3
decision_tail_15ua     first cut with the decision tail at 12 source units, 15 uA
pair_l1                first cut with the input pair at 60/1
small_loads            first cut with the PMOS diode loads at 2.1/1.6, a quarter of the area
short_decision_loads   first cut with the decision loads, push-pull NMOS and preset devices at L = 1.2 um, alpha 4/3
pair_l1_alpha_3_2      pair 60/1, decision pair 20/0.5, decision loads at L = 1.2 um from 0.4 um fingers, alpha 3/2
pair_l15_alpha_7_5     pair 60/1.5, decision pair 20/0.5, decision loads at L = 1.2 um, alpha 7/5
pair_l15_decision_10u  as pair_l15_alpha_7_5 with the decision pair at 10/0.5
pair_l15_decision_13u  as pair_l15_alpha_7_5 with the decision pair at 13.2/0.5
chosen (chosen)        the cells as they stand: pair 60/1.5, decision pair 20/0.5 on a 15 uA tail, decision loads at L = 1.2 um, alpha 7/5
=====================  ===================================================================================================================

Figures
-------

Delays in ns at ss_cold, 125 C, 2.2 V, 0 V unless marked tt; sigma and hysteresis in mV.

=====================  =====  ==============  =====  =============  ============  ===========  =========  ===============
Sizing                 Delay  After overload  Sigma  Samples' band  Nominal band  Model sigma  Model, tt  Transistors, tt
=====================  =====  ==============  =====  =============  ============  ===========  =========  ===============
first_cut              42.2   48.9            1.46   8.27 to 13.4   8.76 to 15.1  1.68         31         33.6
decision_tail_15ua     38.5   45.1            1.45   9.82 to 14.7   9.96 to 16.5  1.69         28         30.5
pair_l1                35.8   38.5            1.43   5.8 to 9.36    6.05 to 10.8  1.4          26         28.3
small_loads            38.9   45.9            1.61   8.52 to 13.8   9.05 to 15.5  2.08         27.7       30.6
short_decision_loads   34.3   40.6            1.67   6.01 to 13.5   8.15 to 13.9  1.86         25.6       27.9
pair_l1_alpha_3_2      30.6   33.3            1.4    9.16 to 13.4   8.68 to 15.6  1.47         23         25.1
pair_l15_alpha_7_5     33.5   37              1.51   8.56 to 12.7   7.88 to 14    1.48         25.7       27.9
pair_l15_decision_10u  30.3   33.6            1.7    10.6 to 15.7   9.85 to 16.9  1.61         24.2       25.1
pair_l15_decision_13u  31.2   34.6            1.61   9.66 to 14.4   8.95 to 15.6  1.55         24.5       26
chosen (chosen)        30.5   33.9            1.48   9.9 to 13.8    8.95 to 15.4  1.48         23         25.1
=====================  =====  ==============  =====  =============  ============  ===========  =========  ===============

Runs
----

Each sizing's copy of the cells and its configuration are in ``build/speed/NAME/``, and
each run is ``signoff sim build/speed/NAME/ninecornercomp.toml`` with these arguments,
``--schematic -j 1`` and its own ``--out``:

* overload: ``overload --corner ss_cold --samples 0 --at vdd=2.2 --at temp=125 --at vcm=0.0``
* trip_samples: ``trip --corner tt --samples 30 --at vdd=3.3 --at temp=27 --at vcm=0.4``
* trip_band: ``trip --corner ff_hot,ss_cold --samples 0 --at temp=-40,125 --at vdd=2.2,3.6 --at vcm=0.8``
* model: ``model --corner tt``

A run counts when signoff sim exits with 0, or with 1 and a missed row. Any other
run, and any figure that a run did not print, is recorded as failed.

=====================  ===============  ===============  ===============  ===============
Sizing                 overload         trip_samples     trip_band        model
=====================  ===============  ===============  ===============  ===============
first_cut              exit 0, 0.4 min  exit 0, 4.5 min  exit 0, 1.4 min  exit 0, 1.9 min
decision_tail_15ua     exit 0, 0.4 min  exit 0, 4.4 min  exit 0, 1.4 min  exit 0, 1.8 min
pair_l1                exit 0, 0.5 min  exit 0, 4.6 min  exit 0, 1.5 min  exit 0, 1.8 min
small_loads            exit 0, 0.3 min  exit 0, 4.0 min  exit 0, 1.6 min  exit 0, 1.8 min
short_decision_loads   exit 0, 0.4 min  exit 0, 4.3 min  exit 0, 1.2 min  exit 0, 1.7 min
pair_l1_alpha_3_2      exit 0, 0.5 min  exit 0, 4.3 min  exit 0, 1.3 min  exit 0, 1.7 min
pair_l15_alpha_7_5     exit 0, 0.5 min  exit 0, 4.4 min  exit 0, 1.4 min  exit 0, 1.8 min
pair_l15_decision_10u  exit 0, 0.4 min  exit 0, 4.5 min  exit 0, 1.3 min  exit 0, 1.8 min
pair_l15_decision_13u  exit 0, 0.5 min  exit 0, 4.6 min  exit 0, 1.8 min  exit 0, 1.9 min
chosen                 exit 0, 0.4 min  exit 0, 4.6 min  exit 0, 1.7 min  exit 0, 1.8 min
=====================  ===============  ===============  ===============  ===============

Every run counted and printed every figure.
