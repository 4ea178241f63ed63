Design failures and their fixes
===============================

Each entry is a failure met while building the first cut, with its cause and the fix.

Trip-point measurement lost its value between sweeps
----------------------------------------------------
The comparator deck measured the upper trip point after the upward DC sweep and used it after the
downward one. ngspice keeps a ``meas`` result in the plot of its own analysis, so ``$&step_upper``
was gone once the second sweep had run, ``alterparam`` failed, and every comparator run was voided.
The fix stores each trip point in a shell variable (``set upper = "$&upper"``) right after its
measurement, and the threshold vector is made again in each plot.

Function bench measured a vector that DC sweeps do not make
-----------------------------------------------------------
``meas ... find v(inp,inn)`` fails in a DC plot, since ngspice makes no vector of that name there.
The fix forms ``vid = v(inp) - v(inn)`` in each plot before measuring.

Trip points taken from the wrong branch of a DC sweep
-----------------------------------------------------
In the whole run of the first cut, the comparator bench at ff_hot, -40 C and 3.6 V printed a
hysteresis of -0.35 mV and delays of 97 ns (10 mV) and 506 ns (5 mV). The circuit was sound: a
point of the 0.05 mV DC sweep took more than the 50 Newton steps that ngspice allows a DC sweep
point (``itl2``), so ngspice solved it again from scratch by gmin stepping and its transient
fallback, which settled on the other stable state inside the hysteresis band. The trip point was
then read at -5.1 mV on the way up, and the steps, placed from that trip point, carried almost no
overdrive. Run by hand on the same deck, ``itl2=500`` gives 4.725 and -4.725 mV with no restart.
The fix sets ``itl2=500`` in the trip, comparator and function benches.

Offset sigma over the 3 mV limit
--------------------------------
The first cut measured an untrimmed offset sigma of 3.14 mV at tt and 3.27 mV at ff_hot (30
mismatch samples each, whole signoff run on the schematic). The hand estimate had said 2.0 mV
because it took the input pair's gm from square law (102 uS, where the operating point gave
75 uS at W/L 40, near weak inversion) and left out the decision stage's NMOS loads. With the
operating point's gm and the kit's Pelgrom figures (A_VT 7 and 4.5 mV um), the terms were: fold
sinks 1.7 mV (their gm, 131 uS at 0.14 V overdrive, exceeds the pair's), decision loads 1.2 mV,
input pair 1.0 mV, diode loads 0.7 mV, decision pair 0.5 mV.

The fix, the first attempt: the input pair went to W/L 80 (120/1.5, 89 uS), the fold sink unit to
7.2/6 (same W/L and overdrive, four times the area, and the vbn replica with it), and the decision
loads and the push-pull mirrors to L = 1.8 um. The sizing code now takes each gm from
I / gm = n U_T + V_ov / 2 and counts the decision loads; it estimates 1.34 mV. The whole signoff
run then gave 1.51 mV at tt and 1.63 mV at ff_hot, with the 10 mV delay up from 29 to 34 ns at
worst.
