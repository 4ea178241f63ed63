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
